* tune: whole VCO from its operating point at one vctrl, vdd and band code, 20 fF on each output
* python -m badringsizer.tunebench puts its own list of runs in place of the one below
.option rshunt=1e12
.param code = 8
.param vc = 0.6
.param supply = {vdd}
.param b0 = {code - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8)}

Vdd vdd 0 {supply}
Vc vctrl 0 {vc}
Iref ibias 0 20u
Ikick 0 xdut.o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)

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
* RUNS
tran 20p 13n
wrdata run0.txt v(vctrl) v(vdd) i(Vdd) v(ip) v(in) v(qp) v(qn)
* END OF RUNS
.endc
.end
