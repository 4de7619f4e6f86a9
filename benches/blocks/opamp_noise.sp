* opamp: input-referred noise, white level and flicker corner (development deck)
* The op-amp closes on itself at DC only (1 GH, 1 F, as in opamp_ol.sp); .noise refers v(out) to
* the source at INP. The default sparse solver is kept (KLU breaks .noise).
* Prints en at 1 k, 2 k, 100 k and 300 kHz (V/rtHz) and fcorner_hz, where en^2 reaches twice the
* 100 kHz level (flicker = white). The kit's nfet and pfet flicker slopes differ (ef 1.2 and 0.88).
* Corner: tt (the budget's corner).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=19.1u vcm=0.81
.include ../../cells/opamp.sp

vdd vdda 0 {vdd}
vin inp 0 dc {vcm} ac 1
ib vdda ib {ibias}
xa vdda 0 inp inn out ib opamp
lf out inn 1g
cf inn 0 1
cl out 0 10p

.control
set num_threads=1
op
noise v(out) vin dec 40 100 10meg
setplot noise1
* grid: 40 points a decade from 100 Hz, so index 40 is 1 kHz, 52 is 2.0 kHz, 120 is 100 kHz
let f = frequency
let en = inoise_spectrum
let en_1k = en[40]
let en_2k = en[52]
let en_100k = en[120]
let en_300k = en[139]
let r = en*en/(en_100k*en_100k)
let fcorner_hz = 0
let k = 0
while k < 119
  if r[k] > 2
    if r[k+1] <= 2
      let fcorner_hz = exp(ln(f[k]) + (ln(f[k+1])-ln(f[k]))*(r[k]-2)/(r[k]-r[k+1]))
    end
  end
  let k = k + 1
end
print f[52] f[139]
print en_1k en_2k en_100k en_300k fcorner_hz
.endc
.end
