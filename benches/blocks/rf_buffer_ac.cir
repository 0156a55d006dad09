rf_buffer follower gain at 666 MHz into the mixer load
* VBUF comes from a diode at 1/200 of the sink, fed 22.5 uA for about 5 mA in the sink.

xbuf VDD 0 OUT1 RFOUT VBUF rf_buffer
vdd VDD 0 {vdd}
vin SRC 0 dc 1.4 ac 1
rsource SRC OUT1 100
ibias VDD VBUF 22.5u
xdiode VBUF VBUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k

.control
op
let follower = -i(vdd) - 22.5u
let load = v(RFOUT) / 1k
let sink_ma = 1000 * (follower - load)
echo sink_ma = $&sink_ma
ac lin 1 666e6 666e6
let gain = db(v(RFOUT) / v(OUT1))
echo gain_db = $&gain
.endc
.end
