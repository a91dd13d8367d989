* core: ring core at 528 MHz by a secant search on itail, start kick into cell 1
.param itail_set = 37.5u

Vdd vdd 0 {vdd}
Iref ibias 0 20u
Itl vdd itail {itail_set}
Ikick 0 o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n ring_core

.control
set num_threads=1

* FIRST RUN AT THE SIZED TAIL CURRENT
tran 5p 30n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td=18n
meas tran tb when vd=0 rise=6 td=18n
let f0 = 5 / (tb - ta)
let i1 = 37.5e-6 * 528e6 / f0
set first_f = $&f0
set second_i = $&i1
alterparam itail_set = $&i1
reset

* SECOND RUN, SCALED TO 528 MHZ
tran 5p 30n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td=18n
meas tran tb when vd=0 rise=6 td=18n
let f1 = 5 / (tb - ta)
let i2 = $second_i + (528e6 - f1) * ($second_i - 37.5e-6) / (f1 - $first_f)
set third_i = $&i2
alterparam itail_set = $&i2
reset

* THIRD RUN, SECANT STEP
tran 5p 30n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td=18n
meas tran tb when vd=0 rise=6 td=18n
meas tran vhigh max v(o1p) from=20n to=30n
meas tran vlow min v(o1p) from=20n to=30n
meas tran amplitude max vd from=20n to=30n
meas tran supply avg i(Vdd) from=20n to=30n
meas tran replica avg v(xdut.rep) from=20n to=30n
meas tran rail avg v(vdd) from=20n to=30n
let threshold = 0.9 * amplitude
meas tran settled when vd=threshold rise=1
let f_mhz = 5 / (tb - ta) / 1e6
let swing_v = vhigh - vlow
let swing_ratio = swing_v / (rail - replica)
let idd_ma = -supply * 1e3
let t_start_ns = (settled - 0.2e-9) * 1e9
let itail_ua = $third_i * 1e6
echo "f_mhz = $&f_mhz"
echo "swing_v = $&swing_v"
echo "swing_ratio = $&swing_ratio"
echo "idd_ma = $&idd_ma"
echo "t_start_ns = $&t_start_ns"
echo "itail_ua = $&itail_ua"
.endc
.end
