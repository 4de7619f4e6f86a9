"""slots: every simulation that meestep's benches run in CI holds a token of one pool, so that CI
never has more simulations running than the machine has cores.

$MEESTEP_SLOTS names the pool: a folder of token files (token.*) that .ci/run makes, one for each
core that the drawn core's own run does not keep, and to which it adds that core when that run
ends. A token is an exclusive flock on its file: held while one simulation runs, and let go by the
kernel if its holder dies. The folder is listed again at every try, so a token added later is taken
up. signoff's job slots (-j) only bound how many bench runs wait for tokens.

    with slots.held():            # one simulation in a command bench (a thread that holds a token
                                  # already runs on it)
    with slots.held(2):           # a run of two threads (the stock flow's NUM_CORES = 2)
    shell python3 $ROOT/benches/slots.py deck
                                  # first line of a plain deck's .control: ngspice waits for a
                                  # token, which a small process holds until ngspice ends

Without $MEESTEP_SLOTS (any run outside CI) nothing waits and nothing is counted.
"""

import contextlib
import fcntl
import os
import select
import signal
import sys
import threading
import time
from pathlib import Path

POLL = 0.2                      # s between tries while every token is taken
_mine = threading.local()       # how deep this thread is inside held()


class SlotError(Exception):
    pass


def pool(environ=None):
    """The pool's token files, or None when $MEESTEP_SLOTS is not set; a folder that is not there fails."""
    name = (os.environ if environ is None else environ).get("MEESTEP_SLOTS")
    if name is None:
        return None
    folder = Path(name)
    if not folder.is_dir():
        raise SlotError(f"MEESTEP_SLOTS names {name}, which is not a folder")
    return sorted(folder.glob("token.*"))


def try_token(tokens):
    """An open descriptor holding one of the tokens, or None if all are taken now."""
    for path in tokens:
        fd = os.open(path, os.O_RDONLY)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return fd
        except BlockingIOError:
            os.close(fd)
    return None


def take(environ=None):
    """Wait for a token; its descriptor (closing it gives the token back)."""
    while (fd := try_token(pool(environ))) is None:
        time.sleep(POLL)
    return fd


@contextlib.contextmanager
def held(count=1, environ=None):
    """Hold count tokens while the body runs, waiting while they are taken. Outside CI, and in a
    thread that holds tokens already, the body runs at once."""
    if count < 1:
        raise SlotError(f"held({count}): a run needs one token at least")
    tokens = pool(environ)
    depth = getattr(_mine, "depth", 0)
    if tokens is not None and not depth and count > len(tokens):
        raise SlotError(f"a run of {count} threads needs {count} tokens; the pool has {len(tokens)}")
    taken = []
    try:
        if tokens is not None and not depth:
            while len(taken) < count:
                taken.append(take(environ))
        _mine.depth = depth + 1
        yield
    finally:
        _mine.depth = depth
        for fd in taken:
            os.close(fd)


def ancestor(name, pid=None):
    """The pid of the nearest process above this one (or above pid) whose command is name."""
    pid = os.getppid() if pid is None else pid
    for _ in range(8):
        try:
            comm = Path(f"/proc/{pid}/comm").read_text().strip()
            stat = Path(f"/proc/{pid}/stat").read_text()
        except OSError:
            break
        if comm == name:
            return pid
        pid = int(stat.rsplit(")", 1)[1].split()[1])
        if pid <= 1:
            break
    raise SlotError(f"no {name} process above this one")


def deck(environ=None):
    """For a plain deck (its .control's `shell` line): wait for a token, then leave a process that
    holds it until the ngspice run that called ends. On an error ngspice is stopped, so that the
    run gives no figure."""
    sim = None
    try:
        if pool(environ) is None:
            return 0
        sim = ancestor("ngspice")
        watch = os.pidfd_open(sim)
        fd = take(environ)
    except (OSError, SlotError) as error:
        print(f"Error: benches/slots.py: {error}", flush=True)
        if sim is not None:
            os.kill(sim, signal.SIGTERM)
        return 1
    if os.fork() == 0:
        null = os.open(os.devnull, os.O_RDWR)
        for stream in (0, 1, 2):
            os.dup2(null, stream)
        select.select([watch], [], [])  # readable once ngspice has ended
        os._exit(0)
    os.close(fd)                        # the child's copy holds the token
    return 0


if __name__ == "__main__":
    if sys.argv[1:] != ["deck"]:
        sys.exit("usage: python3 benches/slots.py deck   (a deck's .control: shell python3 $ROOT/benches/slots.py deck)")
    sys.exit(deck())
