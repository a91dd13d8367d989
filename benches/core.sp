* core: ring core at 528 MHz, bias settling on a 50 mV supply step, pushing at 1.1 and 1.3 V
* a shunt of 1 Tohm on every node; without it the operating point of the extracted core fails at fs, -40 C
.option rshunt=1e12
.param itail_set = 37.5u
.param supply = {vdd}
.param stair = 0
.csparam nominal = {vdd}

Vdd vdd 0 pwl(0 {supply} 20n {supply} 20.1n {supply + 0.05 * stair})
Iref ibias 0 20u
Itl vdd itail {itail_set}
Ikick 0 o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb ring_core
* what ring_vco hangs on each ring node and the core's MIM gave up (python -m badringsizer size, converter_cap):
* two converter inputs of 8.6 fF and 14.8 fF of wiring
Cc1p o1p 0 32f
Cc1n o1n 0 32f
Cc2p o2p 0 32f
Cc2n o2n 0 32f
Cc3p o3p 0 32f
Cc3n o3n 0 32f
Cc4p o4p 0 32f
Cc4n o4n 0 32f

.control
set num_threads=1

* SIZED TAIL REFERENCE
tran 20p 20n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td=8n
meas tran tb when vd=0 rise=5 td=8n
let f0 = 4 / (tb - ta)
* the frequency of the core follows itail to the power 0.76 (schematic, tt, 27 C, 30 to 38 uA)
let i1 = 37.5e-6 * (528e6 / f0) ^ 1.3
let first_mhz = f0 / 1e6
let itail_ua = i1 * 1e6
echo "first_f_mhz = $&first_mhz"
echo "itail_ua = $&itail_ua"
alterparam itail_set = $&i1
alterparam stair = 1
reset

* SCALED TO 528 MHZ, 50 MV STEP AT 20 NS
tran 20p 34n
wrdata core.txt v(vdd) v(o1p) v(o1n) v(xdut.lrep) v(xdut.rep) v(xdut.vsref) i(Vdd)

* SUPPLY RUNS
* python -m badringsizer.corebench --command runs these two as sessions of their own. signoff's RC netlist of
* the core differs from one extraction to the next, and on some of them a fresh operating point at 1.1 or 1.3 V
* failed only with .option noopiter (tt -40 C), on others only without it (sf 27 C, ff 85 C); each session
* tries both in turn.
let low_supply = nominal - 0.1
let high_supply = nominal + 0.1
set high_value = $&high_supply
alterparam stair = 0
alterparam supply = $&low_supply
reset

* 1.1 V, SAME TAIL REFERENCE
tran 20p 20n
wrdata low.txt v(o1p) v(o1n)
alterparam supply = $high_value
reset

* 1.3 V
tran 20p 20n
wrdata high.txt v(o1p) v(o1n)
* END OF SUPPLY RUNS
.endc
.end
