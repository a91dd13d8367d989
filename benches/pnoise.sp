* pnoise: phase noise of the ring core at 1 MHz offset from its period jitter, with trnoise sized by .noise on one delay cell
* a shunt of 1 Tohm on every node; without it the operating point of the extracted core fails at fs, -40 C
.option rshunt=1e12
.param itail_set = 37.5u
.param vcm_set = 0.9
.param vbp_set = 0.4
.param noise_set = 0

Vdd vdd 0 {vdd}
Iref ibias 0 20u
Itl vdd itail {itail_set}
Ikick 0 o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb ring_core_c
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

* noise of each cell, as a differential current across its outputs
In1 o1p o1n trnoise({noise_set} 20p 0 0)
In2 o2p o2n trnoise({noise_set} 20p 0 0)
In3 o3p o3n trnoise({noise_set} 20p 0 0)
In4 o4p o4n trnoise({noise_set} 20p 0 0)

* one cell at the ring's operating point, outputs shorted to the mean ring voltage
Icopy vdd vcn {itail_set}
XRB1 vcn rb 0 rppd w=0.5u l=6.6u m=1 b=0
XRB2 rb vtn 0 rppd w=0.5u l=6.6u m=1 b=0
XMTC vtn vcn tx 0 sg13_lv_nmos w=10.9u l=0.2u ng=2 m=1
XMTI tx vtn 0 0 sg13_lv_nmos w=12.7u l=0.3u ng=2 m=1
Vcm cm 0 dc {vcm_set} ac 1
Vbp bp 0 {vbp_set}
Vsp sp cm 0
Vsn sn cm 0
XCELL vdd 0 cm cm sp sn bp vcn vtn delay_cell
Hp np 0 Vsp 1
Hn nn 0 Vsn 1

.control
set num_threads=1

* SEARCH AT THE SIZED TAIL CURRENT
* reset forgets the saved vectors, so every run names its own
save o1p o1n
tran 20p 18n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td=6n
meas tran tb when vd=0 rise=5 td=6n
let f1 = 4 / (tb - ta)
let i1 = 37.5e-6 * 528e6 / f1
set first_f = $&f1
set second_i = $&i1
alterparam itail_set = $&i1
reset

* SECOND RUN, SCALED TO 528 MHZ
save o1p o1n
tran 20p 18n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td=6n
meas tran tb when vd=0 rise=5 td=6n
meas tran middle avg v(o1p) from=6n to=18n
let f2 = 4 / (tb - ta)
let i2 = $second_i

* a second run at the first frequency leaves no slope for the secant
if abs(f2 - $first_f) > 1e5
  let i2 = $second_i + (528e6 - f2) * ($second_i - 37.5e-6) / (f2 - $first_f)
end
let itail_ua = i2 * 1e6
echo "itail_ua = $&itail_ua"
alterparam itail_set = $&i2
alterparam vcm_set = $&middle
reset

* LOADS OF THE CELL AT THE NEW TAIL CURRENT
op
let bias = v(xdut.vbp)
alterparam vbp_set = $&bias
reset

* NOISE OF ONE CELL
noise v(np,nn) Vcm lin 3 264e6 792e6
setplot previous
let noise_density = onoise_spectrum[1] / 2
let amplitude = noise_density / sqrt(2 * 20e-12)
echo "noise_density = $&noise_density"
alterparam noise_set = $&amplitude
reset

* NOISY RECORD
save o1p o1n
tran 20p 564n
let vd = v(o1p) - v(o1n)
wrdata pnoise.txt vd
.endc
.end
