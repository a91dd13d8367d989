* converter: CML-to-CMOS converter on the weakest ring swing, 0.175 V peak to peak around vdd - 0.1 V at 528 MHz
Vdd vdd 0 {vdd}
Vbias sup 0 {vdd}

* tail bias: a copy of the ring core's diode MNB at its 20 uA
Ibias sup vbn 20u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

Vinp inp 0 sin({vdd - 0.1} 0.0875 528meg)
Vinn inn 0 sin({vdd - 0.1} -0.0875 528meg)
XDUT vdd 0 inp inn out vbn converter
Cload out 0 20f

.control
set num_threads=1
tran 2p 16n

* two periods from the fifth input crossing on; the differential input rises through zero at n / 528 MHz
meas tran rail avg v(vdd) from=9.4697n to=13.2576n
let half = rail / 2
meas tran up1 when v(out)=half rise=1 td=9.4697n
meas tran down1 when v(out)=half fall=1 td=10.4167n
meas tran up2 when v(out)=half rise=1 td=11.3636n
meas tran down2 when v(out)=half fall=1 td=12.3106n
meas tran up3 when v(out)=half rise=1 td=13.2576n
meas tran high max v(out) from=9.4697n to=13.2576n
meas tran low min v(out) from=9.4697n to=13.2576n
meas tran supply avg i(Vdd) from=9.4697n to=13.2576n

* effective input capacitance from the fundamental of each input current
let omega = 2 * 3.14159265 * 528e6
let quadrature = cos(omega * time)
let qp = i(Vinp) * quadrature
let qn = i(Vinn) * quadrature
meas tran fp integ qp from=9.4697n to=13.2576n
meas tran fn integ qn from=9.4697n to=13.2576n

let period = (up3 - up1) / 2
let duty_pct = 50 * (down1 - up1 + down2 - up2) / period
let delay_ps = 250e9 * (up1 - 9.4697e-9 + down1 - 10.4167e-9 + up2 - 11.3636e-9 + down2 - 12.3106e-9)
let swing_pct = 100 * (high - low) / rail
let idd_ua = -supply * 1e6
let cin_ff = (fn - fp) / (3.7879e-9 * 0.0875 * omega) * 1e15
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "swing_pct = $&swing_pct"
echo "idd_ua = $&idd_ua"
echo "cin_ff = $&cin_ff"
.endc
.end
