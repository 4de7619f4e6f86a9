"""Tests of benches/slots.py, the pool of tokens that every CI simulation holds: the pool bounds what
runs at once, a nested hold runs on the token held, a dead holder's token comes back, a token added
later is taken up, a plain deck's ngspice holds one token for its whole run, and a pool that is
missing or too small fails. No test measures time: each checks who holds what with a try that does
not block (WAIT only guards against a hung test)."""

import os
import subprocess
import sys
import tempfile
import threading
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import slots  # noqa: E402

WAIT = 120


def pool_of(folder, n):
    for i in range(n):
        (Path(folder) / f"token.{i}").touch()
    return {"MEESTEP_SLOTS": str(folder)}


def free_now(environ):
    """Whether a token is free now (taken and given back at once)."""
    fd = slots.try_token(slots.pool(environ))
    if fd is None:
        return False
    os.close(fd)
    return True


def hold_in_thread(environ):
    """A thread that holds one token until released; returns (inside, release, thread)."""
    inside, release = threading.Event(), threading.Event()

    def body():
        with slots.held(environ=environ):
            inside.set()
            release.wait(WAIT)

    thread = threading.Thread(target=body)
    thread.start()
    return inside, release, thread


class Pool(unittest.TestCase):
    def test_two_tokens_two_runs_then_the_third_waits(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(d, 2)
            a_in, a_go, a = hold_in_thread(env)
            self.assertTrue(a_in.wait(WAIT))
            self.assertTrue(free_now(env))                 # one of two taken
            b_in, b_go, b = hold_in_thread(env)
            self.assertTrue(b_in.wait(WAIT))
            self.assertFalse(free_now(env))                # both taken
            c_in, c_go, c = hold_in_thread(env)
            self.assertFalse(c_in.is_set())
            a_go.set()
            a.join(WAIT)
            self.assertTrue(c_in.wait(WAIT))               # the third runs once the first has ended
            self.assertFalse(free_now(env))
            b_go.set(), c_go.set()
            b.join(WAIT), c.join(WAIT)
            self.assertTrue(free_now(env))

    def test_at_most_the_pool_at_once(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(d, 3)
            count, most, lock = [0], [0], threading.Lock()
            entered, release = threading.Semaphore(0), threading.Event()

            def body():
                with slots.held(environ=env):
                    with lock:
                        count[0] += 1
                        most[0] = max(most[0], count[0])
                    entered.release()
                    release.wait(WAIT)
                    with lock:
                        count[0] -= 1

            threads = [threading.Thread(target=body) for _ in range(7)]
            for t in threads:
                t.start()
            for _ in range(3):
                self.assertTrue(entered.acquire(timeout=WAIT))
            self.assertFalse(free_now(env))
            self.assertEqual(most[0], 3)                   # three tokens, not seven runs
            release.set()
            for _ in range(4):
                self.assertTrue(entered.acquire(timeout=WAIT))
            for t in threads:
                t.join(WAIT)
            self.assertEqual(most[0], 3)
            self.assertTrue(free_now(env))

    def test_outside_ci_nothing_waits(self):
        inside = []
        with slots.held(environ={}), slots.held(5, environ={}):
            inside.append(1)
        self.assertEqual(inside, [1])
        self.assertIsNone(slots.pool({}))

    def test_nested_hold_runs_on_the_token_held(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(d, 1)
            with slots.held(environ=env):
                self.assertFalse(free_now(env))
                with slots.held(environ=env):              # no second token wanted: no deadlock
                    self.assertFalse(free_now(env))
                self.assertFalse(free_now(env))            # the inner exit gave nothing back
            self.assertTrue(free_now(env))

    def test_two_tokens_for_a_two_thread_run(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(d, 3)
            with slots.held(2, environ=env):
                self.assertTrue(free_now(env))             # one of three left
                with slots.held(environ=env):
                    self.assertTrue(free_now(env))         # nested: still one left
            fds = [slots.try_token(slots.pool(env)) for _ in range(3)]
            self.assertNotIn(None, fds)                    # all three back
            for fd in fds:
                os.close(fd)

    def test_token_of_a_dead_holder_comes_back(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(d, 1)
            code = ("import fcntl, os, sys\n"
                    f"fd = os.open({str(Path(d) / 'token.0')!r}, os.O_RDONLY)\n"
                    "fcntl.flock(fd, fcntl.LOCK_EX)\nprint('held', flush=True)\nsys.stdin.read()\n")
            holder = subprocess.Popen([sys.executable, "-c", code], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      text=True)
            try:
                self.assertEqual(holder.stdout.readline().strip(), "held")
                self.assertFalse(free_now(env))
                holder.kill()
                holder.wait(WAIT)
                self.assertTrue(free_now(env))
            finally:
                holder.kill()
                holder.wait(WAIT)
                holder.stdin.close(), holder.stdout.close()

    def test_a_token_added_later_is_taken_up(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(d, 1)
            with slots.held(environ=env):
                self.assertFalse(free_now(env))
                (Path(d) / "token.core.1").touch()
                self.assertTrue(free_now(env))

    def test_missing_or_short_pool_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(slots.SlotError):
                with slots.held(environ={"MEESTEP_SLOTS": str(Path(d) / "nothing")}):
                    pass
            with self.assertRaises(slots.SlotError):
                with slots.held(2, environ=pool_of(d, 1)):
                    pass
            with self.assertRaises(slots.SlotError):
                with slots.held(0, environ={}):
                    pass
            self.assertTrue(free_now(pool_of(d, 1)))       # nothing was left held


DECK = """slots: a deck that holds a token
V1 a 0 1
R1 a 0 1k
.control
shell python3 {root}/benches/slots.py deck
shell sh {wait}
op
print v(a)
.endc
.end
"""


class Deck(unittest.TestCase):
    def test_a_deck_holds_a_token_for_its_whole_run(self):
        with tempfile.TemporaryDirectory() as d:
            env = pool_of(Path(d), 1)
            mark, go = Path(d) / "mark", Path(d) / "go"
            os.mkfifo(mark), os.mkfifo(go)
            # past its token, the deck says so on one fifo and waits on the other (ngspice's own
            # '>' would take the redirections, so they live in a script)
            (Path(d) / "wait.sh").write_text(f"echo held > {mark}\ncat {go} > /dev/null\n")
            (Path(d) / "t.sp").write_text(DECK.format(root=ROOT, wait=Path(d) / "wait.sh"))
            with open(Path(d) / "t.log", "w") as log:
                run = subprocess.Popen(["ngspice", "-b", "t.sp"], cwd=d, env=os.environ | env, stdout=log,
                                       stderr=subprocess.STDOUT)
            try:
                with open(mark) as m:                      # the deck is past its shell line
                    self.assertEqual(m.read().strip(), "held")
                self.assertFalse(free_now(env))            # held while ngspice runs
                with open(go, "w") as g:
                    g.write("go\n")
                self.assertEqual(run.wait(WAIT), 0)
            finally:
                run.kill()
                run.wait(WAIT)
            back = []
            waiter = threading.Thread(target=lambda: back.append(slots.take(env)))
            waiter.start()                                 # the holder lets go once ngspice has ended
            waiter.join(WAIT)
            self.assertEqual(len(back), 1)
            os.close(back[0])
            self.assertIn("v(a) = 1.0", (Path(d) / "t.log").read_text())

    def test_outside_ci_a_deck_does_not_wait(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "slots.py"), "deck"], capture_output=True,
                              text=True, env={k: v for k, v in os.environ.items() if k != "MEESTEP_SLOTS"})
        self.assertEqual((done.returncode, done.stdout), (0, ""))

    def test_a_deck_outside_ngspice_fails(self):
        with tempfile.TemporaryDirectory() as d:
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "slots.py"), "deck"], capture_output=True,
                                  text=True, env=os.environ | pool_of(d, 1))
            self.assertEqual(done.returncode, 1)
            self.assertIn("Error: benches/slots.py: no ngspice process", done.stdout)
            self.assertTrue(free_now(pool_of(d, 0)))


if __name__ == "__main__":
    unittest.main()
