CML-to-CMOS converter
=====================

The converter turns the small swing of a ring node into a CMOS edge for the mixer. Cells 1 and 3 of the ring will each drive two converters, one per polarity (``ip``, ``in``, ``qp``, ``qn``), and cells 2 and 4 will drive dummies, so every ring node sees the same load. Both are drawn and signed off as cells (``converter`` and ``converter_dummy``), and neither is placed on the ring yet.

Circuit
-------

The input stage is an NMOS pair (M1 on ``inp``, M2 on ``inn``) over a tail M5 of half the core's bias diode, so it draws 10 uA from ``vbn`` (the ring core's ``vnb``). A PMOS diode M3 and its mirror M4 load the pair. The ring nodes sit near ``vdd`` and swing only 0.18 to 0.23 V, and the low level of a simple mirror output follows the common source, so we do not drive an inverter from it. Instead M6 (PMOS, gated by the mirror output) pulls the node ``c`` up, while M7 copies the diode current into an NMOS diode M8 whose mirror M9 pulls ``c`` down. The ratios are set so that ``c`` switches at the input crossing and draws no static current once settled. Two inverters (M10 and M11, then M12 and M13) drive the output, which is in phase with ``inp``.

The dummy keeps M1 to M9, without the output inverters. Without the output stage its input took 3 fF more than the converter's (schematic, tt, 27 C), because the swing of ``c`` sets the Miller share of M1's gate. With it, the extracted dummy takes 9.0 and 8.5 fF against the converter's 8.6 and 8.6 fF, at about 21 uA instead of the 10 uA of the plan.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - inp, inn
     - input
     - ring node pair
   * - out
     - output
     - CMOS level, in phase with ``inp`` (not on the dummy)
   * - vbn
     - input
     - NMOS bias, the ring core's ``vnb``

``badringsizer/converter.py`` sizes it from the hand model. It predicts 8.6 fF of input capacitance a pin and 31.4 uA of supply current, which leaves out the switching current.

Testbench ``converter``
-----------------------

``benches/converter.sp`` drives the extracted converter with a 528 MHz differential sine of 0.175 V single-ended peak-to-peak around ``vdd`` - 0.1 V, the weakest ring swing seen, biases ``vbn`` from a copy of the core's diode ``MNB`` (4 um / 2 um) carrying 20 uA and loads ``out`` with 20 fF. Its rows are stretch rows. The run below is ``signoff run signoff/ring_vco.toml`` on this landing's configuration, 1.2 V, with ``M5`` at 2 um / 2 um.

.. list-table:: Extracted converter, limits duty 45 to 55 %, swing at least 95 %, current at most 40 uA, delay at most 900 ps, input capacitance at most 10 fF
   :header-rows: 1

   * - corner
     - temp (C)
     - duty (%)
     - delay (ps)
     - current (uA)
     - input cap (fF)
   * - tt
     - -40 / 27 / 85
     - 50.2 / 48.7 / 48.2
     - 998 / 995 / 996
     - 39.1 / 40.0 / 40.9
     - 8.8 / 8.7 / 8.6
   * - ss
     - -40 / 27 / 85
     - 52.1 / 49.9 / 49.1
     - 1136 / 1132 / 1130
     - 37.3 / 38.2 / 39.0
     - 8.8 / 8.7 / 8.6
   * - ff
     - -40 / 27 / 85
     - 47.7 / 47.0 / 47.3
     - 886 / 886 / 891
     - 41.1 / 42.2 / 43.3
     - 9.0 / 8.8 / 8.7
   * - sf
     - -40 / 27 / 85
     - 56.4 / 54.8 / 54.3
     - 996 / 999 / 1003
     - 39.3 / 40.4 / 41.4
     - 8.5 / 8.4 / 8.3
   * - fs
     - -40 / 27 / 85
     - 44.6 / 43.6 / 42.9
     - 967 / 966 / 970
     - 38.7 / 39.8 / 40.7
     - 9.3 / 9.1 / 8.9

The output reaches both rails. The duty cycle leaves 45 to 55 % at sf, -40 C and at fs, 27 and 85 C (42.9 to 56.4 %), and the current passes 40 uA at 8 of the 15 points, up to 43.3 uA at ff and 85 C. Extraction adds 3 to 6 fF on every inner node, which moved the delay from about 600 ps on the schematic to about 1 ns, so the delay row misses wherever the corner is not fast. The I/Q figure takes the mean of the rising and falling crossings, which cancels a duty error common to both converters of a pair to first order. Two ways to close the gap remain: weak inverters cross-coupling ``ip`` and ``in`` inside ``ring_vco``, or less wiring on the inner nodes. Mismatch is in the next section.

The first drawn tail ``M5`` was 2 um / 0.5 um, sized against a 4 um / 0.5 um diode, while the core's ``vnb`` comes from a 4 um / 2 um diode. In the whole cell each tail then carried about 40 uA (review finding W1). ``M5`` now copies ``MNB``'s length, and the sizer takes both from one constant.

Delay mismatch
--------------

The I/Q row takes the lag from the mean of the rising and falling crossings, so a threshold offset in a converter moves the two edges apart and cancels, while a change of its delay does not. ``tools/converter_mismatch.py`` runs the extracted converter of the last sign-off run under the kit's mismatch sections (``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``) with one fixed seed a sample. Its input is a 528 MHz differential sine of 0.4 V peak to peak on each pin around 1.0 V (``vdd`` - 0.2 V), and ``out`` is loaded with 20 fF. For each sample it prints the delay from the differential input crossing to ``out`` at ``vdd``/2 (mean of four rising and four falling edges), the duty cycle, the supply current and the input capacitance of each pin. The bias diode is one device for all converters of the VCO, so the testbench leaves its mismatch out unless ``--bias-mismatch`` is given. ``--keep`` names the devices that keep their mismatch, and without ``--samples`` the tool runs the nominal corners instead.

    python3 tools/converter_mismatch.py --samples 40
    python3 tools/converter_mismatch.py --corners tt,ss,ff

.. list-table:: Extracted converter at tt, 27 C, 40 seeds
   :header-rows: 1

   * - input
     - delay mean (ps)
     - delay sigma (ps)
     - duty mean / sigma (%)
     - current (uA)
   * - 0.4 V at 1.0 V
     - 986
     - 32.1
     - 52.6 / 5.3
     - 40.6
   * - 0.175 V at 1.1 V
     - 992
     - 33.4
     - 46.1 / 8.7
     - 40.0
   * - 0.175 V at 1.1 V, bias diode with mismatch
     - 998
     - 43.0
     - 49.9 / 10.3
     - 40.0

The converter's delay sigma must come down to about 1.5 ps for the I/Q row. With mismatch kept on one group of devices at a time (20 seeds, 0.4 V input), the delay sigma was 24.7 ps for ``M8`` and ``M9``, 19.9 ps for ``M3`` and ``M4``, 12.7 ps for ``M7``, 9.3 ps for ``M10`` and ``M11``, 5.5 ps for ``M5``, 4.2 ps for the input pair, 3.6 ps for ``M12`` and ``M13`` and 3.3 ps for ``M6``. The delay of about 1 ns is the time that ``b`` and ``c`` take to slew on mirror currents of 5 to 15 uA, so it moves with the current mismatch of the 0.13 um mirrors, and each group alone already spreads the delay by more than 1.5 ps. On the schematic (1.5 fF on each inner node), a variant with a diode on each side of the pair, twice the tail and 2 um / 0.5 um mirrors still spread by 8.3 ps at 70 uA.

We also searched, on the schematic, for a converter that would meet the figure. A resistor-loaded pair in front of today's stages spread by 17 ps, and cross-coupled halves by 12 ps. The best family was an AC-coupled inverter chain: a MIM of 9 um x 9 um couples ``inn`` to the input of a first inverter (N 1.8 um / 0.26 um, P 2.7 um / 0.26 um) that a pseudo-resistor (two 0.15 um / 4 um devices held off) biases at its own trip point, followed by two more inverters. Its sizes came from a 40-trial search with the current and input capacitance at ff and 85 C as limits (the search script is not kept). The chosen netlist is ``tools/candidates/converter_ac_chain.spice``, and ``python3 tools/converter_mismatch.py --netlist tools/candidates/converter_ac_chain.spice --samples 40`` measures it. Its figures at 27 C:

.. list-table:: AC-coupled inverter chain against the drawn converter (schematic, tt / ss / ff, 27 C)
   :header-rows: 1

   * - design
     - delay (ps)
     - converter current (uA)
     - input pin (fF)
     - delay sigma at tt (ps)
   * - drawn converter, extracted
     - 988 / 1131 / 869
     - 40.4 / 38.8 / 42.4
     - 7.7 on each pin
     - 32 to 36
   * - AC-coupled chain
     - 302 / 368 / 248
     - 47.9 / 40.3 / 59.6
     - 15.4 on ``inn`` alone
     - 2.9 (2.35 and 3.40 on two sets of 40 seeds)

The chain cuts the spread about eleven times and keeps the load of each ring node, because the two converters of a phase take opposite pins. Its lag sigma would be about 0.55 degrees, so the I/Q row would still sit near its limit at 3 sigma before extraction, and the whole cell's worst current would move to about 1.41 mA at ff and 85 C. The first two inverters now set the spread (2.2 and 1.8 ps alone), and reaching 1.5 ps would take about 3.7 times their area and current, some 500 uA more for the whole cell. The chain is not drawn: its DC level rests on the pseudo-resistor alone, which the startup testbench has not tried, and ``inp`` and ``vbn`` would stay as unused ports. Review finding Q1 holds the choice.
