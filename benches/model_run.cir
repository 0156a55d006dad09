siblna Verilog-A model: gain, noise and two tones at 666 and 676 MHz
.include model.inc

* two tones of equal available power behind 50 ohm
.param tone = {sqrt(8 * 50 * 1m * pwr(10, level_dbm / 10))}
vtone1 source tone2 dc 0 ac 1 sin(0 {tone} 666meg)
vtone2 tone2 0 dc 0 sin(0 {tone} 676meg)
rsource source RFIN 50
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k

nlna RFIN RFOUT siblna_fit

.control
pre_osdi siblna.osdi
set sqrnoise
option reltol=1e-6 vntol=1e-9
ac lin 1 666meg 666meg
write model_ac.raw v(source) v(RFIN) v(RFOUT)
alterparam level_dbm = $&level_low
reset
tran 2p 300n 0 2p
write model_tones_low.raw v(RFOUT)
alterparam level_dbm = $&level_high
reset
tran 2p 300n 0 2p
write model_tones_high.raw v(RFOUT)
noise v(RFOUT) vtone1 lin 1 666meg 666meg 1
print all
.endc
.end
