* control: V-to-I converter and band DAC, all 16 codes at vctrl = 0.6 V, vctrl from 0 to 1.2 V and vdd -+ 0.1 V at code 8
.param supply = {vdd}
.csparam nominal = {vdd}
Vdd vdd 0 {supply}
Vc vctrl 0 0.6
Vcode code 0 8

* the band code as CMOS levels from one swept source, band3 the MSB
Bb0 band0 0 V = v(vdd) * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
Bb1 band1 0 V = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bb2 band2 0 V = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bb3 band3 0 V = v(vdd) * floor((v(code) + 0.25) / 8)

* bias as the ring core makes it: 20 uA in a copy of MNB (vnb), 5 uA in a copy of MNCB (vcb)
Vbias sup 0 {supply}
Ivnb sup vnb 20u
XMNB vnb vnb 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
Ivcb sup vcb 5u
XMNCB vcb vcb 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1

* the converter on its own ammeter: its only supply current is the reference current in MPD
Vvi vdd vdd_vi 0
XVI vdd_vi 0 vctrl vnb vcb vrp vi_converter
XDAC vdd 0 band0 band1 band2 band3 vrp vnb iout band_dac

* the load is the core's itail input, a copy of its diode MLI
Vout iout ld 0
XMLI ld ld 0 0 sg13_lv_nmos w=6u l=2u ng=1 m=1

.control
set num_threads=1

* EVERY BAND CODE AT VCTRL = 0.6 V
dc Vcode 0 15 1
wrdata codes.txt i(Vout)

* VCTRL FROM 0 TO 1.2 V AT CODE 8
dc Vc 0 1.2 0.05
wrdata vctrl.txt i(Vout) i(Vvi)

* VDD 0.1 V EITHER SIDE OF NOMINAL, THE BIAS CURRENTS HELD
let low_supply = nominal - 0.1
let high_supply = nominal + 0.1
alter Vc dc = 0.6
dc Vdd $&low_supply $&high_supply 0.05
wrdata supply.txt i(Vout) i(Vvi)
.endc
.end
