* startup: whole VCO from a supply ramp at 0 V, both bias loops starting from it, 20 fF on each output
* python -m badringsizer.startupbench sets the band code, vctrl, vdd, the kick and the record below
.option rshunt=1e12
.param code = 7
.param vc = 0.592
.param supply = {vdd}
.param kick = 180n
.param b0 = {code - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8)}

* supply and reference come up together from 0 V, so the operating point at time 0 is all zero
Vdd vdd 0 pwl(0 0 2n {supply})
Iref ibias 0 pwl(0 0 2n 20u)
Vc vctrl 0 {vc}
Ikick 0 xdut.o1p pulse(0 50u {kick} 0.1n 0.1n 0.3n 1)

* band pins at CMOS levels of the VCO's own rail
Eb0 band0 0 vdd 0 {b0}
Eb1 band1 0 vdd 0 {b1}
Eb2 band2 0 vdd 0 {b2}
Eb3 band3 0 vdd 0 {b3}

XDUT vdd 0 vctrl ibias band0 band1 band2 band3 ip in qp qn ring_vco
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f

.control
set num_threads=1
tran 20p 200n
wrdata startup.txt v(vdd) v(ip) v(in) v(xdut.o1p) v(xdut.o1n) v(xdut.xcore_lrep) v(xdut.xcore_rep) v(xdut.xcore_vsref)
.endc
.end
