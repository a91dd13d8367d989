* crossing: how far the crossing can fall before the tail stack of one delay cell leaves saturation
Vdd vdd 0 {vdd}
Vbias sup 0 {vdd}
Vin in 0 {vdd - 0.2175}
Vbp vbp 0 0.25

* tail bias: the ring core's cascode-bias branch at four times its size, so the cell's tail runs at 150 uA
Iref sup vcn 150u
XRB1 vcn rb 0 rppd w=2u l=6.6u m=1 b=0
XRB2 rb vtn 0 rppd w=2u l=6.6u m=1 b=0
XMTC vtn vcn tx 0 sg13_lv_nmos w=5.45u l=0.2u ng=1 m=8
XMTI tx vtn 0 0 sg13_lv_nmos w=6.35u l=0.3u ng=1 m=8

XDUT vdd 0 in in outp outn vbp vcn vtn delay_cell

.control
set num_threads=1
dc Vin 1.3 0.4 -0.002
let itail = -i(Vdd)
let supply = v(vdd)
meas dc rail find supply at=0.4
let nominal = rail - 0.2175
meas dc inominal find itail at=nominal
let edge_current = 0.98 * inominal
meas dc vedge when itail=edge_current fall=1
let crossing_margin_v = nominal - vedge
let tail_ua = inominal * 1e6
echo "crossing_margin_v = $&crossing_margin_v"
echo "tail_ua = $&tail_ua"
.endc
.end
