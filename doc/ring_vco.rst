Ring VCO
========

The 528 MHz VCO is the cell ``ring_vco``. It joins the ring core, which holds the four delay cells and the two-loop replica bias that sets their loads and tails, the V-to-I converter and the band DAC, which make the core's reference current, and four CML-to-CMOS converters with four dummy inputs. Each part is drawn, laid out and judged by ``signoff`` as a cell of its own, and so is the whole (section Whole cell, at the end). The core's own testbenches take the reference as a current into the pin ``itail``.

Circuit
-------

Each delay cell is an NMOS input pair with PMOS triode loads on ``vbp``, a cascoded NMOS tail (gates ``vcn`` and ``vtn``) and one MIM capacitor from each output to ``vss``. Cell 1 takes its inputs crossed from cell 4, which closes the ring with one inversion. The schematic is ``xschem/ring_core.sch`` and the layout script ``layout/ring_core.py``.

Two loops set the bias, as the plan has them:

- The swing loop. A load replica ``MLR``, one half-size ring load on ``vbp``, carries two times ``itail`` from the sink ``MSI``. OTA A compares its drain ``lrep`` with ``vsref`` and sets ``vbp``, so every load drops the swing reference at that current.
- The current loop. The half replica (``MR1`` with its gate at ``vdd``, the load ``MR3`` on ``vbp``, the tail stack ``MR5``/``MR6``) drops the same swing when its tail carries what a load passes there. OTA B compares its output ``rep`` with ``vsref`` and drives ``vtn``, the tail gate of the replica and of all four ring tails.

Both OTAs are NMOS-input folded cascodes with 5 uA in each input device. OTA A drives ``vbp`` through a second stage: its output ``va`` is the gate of ``MNPD`` (8 um / 2 um), whose drain is ``vbp``, and the diode ``MPD`` (1.2 um / 0.13 um, about 60 uA) closes the stage to ``vdd``. With OTA A on ``vbp`` itself, ``vbp`` moves with ``vdd`` and the finite output resistance of the OTA's NMOS side gave an offset that drifted 1 to 10 mV over 1.1 to 1.3 V, worth 2 to 5 %/V of pushing. On ``va``, which is referred to ``vss``, the drift is below 0.1 mV.

The currents that set the swing come from long devices (L = 2 um) under regulated cascodes: the sink ``MSI`` and the ``itail`` diode ``MLI``, the swing reference's sink ``MNS`` and its diode ``MNB``. A one-transistor booster (``MBS``, ``MBL``, ``MBW``, ``MBN``, each at 2.5 uA) holds the source of each cascode at its own Vgs. Long devices in this kit change their current by about 28 %/V of drain voltage, and plain cascodes left the sinks moving by 5 %/V.

``vsref`` is the drop of the 20 uA copy of ``ibias`` across four rppd segments from ``vdd``. The tail cascode gate ``vcn`` comes from its own branch: a copy of ``itail`` (``MXI``), turned by a cascoded PMOS mirror, flows into two rppd segments and a quarter of one cell's tail stack, so ``vcn`` sits above a tail gate by the cascode's larger Vgs plus a tail Vdsat and 80 mV.

Compensation:

- ``CA`` (1.7 pF, ``va`` to ``vss``) and ``CT`` (1.7 pF, ``vtn`` to ``vss``) set each loop's dominant pole. Each has an rppd in series (``RZA`` 1.8 kohm, ``RZB`` 1.7 kohm), a zero near its crossing. Without the zeros both loops rang at -40 C, where the OTAs' gm is highest.
- ``CC`` (160 fF, ``vbp`` to ``vdd``) makes ``vbp`` follow a fast supply step at once, where the diode alone lags by about 1 ns.
- ``CB`` (400 fF, ``vcn`` to ``vss``) holds ``vcn`` against the coupling of a supply step on the ring's common sources through the cascodes' gates.

Start-up: ``vcp`` (the PMOS cascode bias) and ``vnb`` (the NMOS bias from ``ibias``) need each other, so ``MSU1`` to ``MSU3`` hold ``vcp`` low until ``vnb`` is within about 90 mV of its final value. Two presets pull ``va`` and ``vtn`` up from 0 V at power-up: each has a detector (``MDA``, half of ``MNPD``; ``MDB``, a twelfth of a ring tail) against a 1.25 uA pull-up, and an NMOS follower that lets go once the detector conducts.

.. list-table:: Ports of ``ring_core``
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V and ground; ``vss`` is the only net that taps the substrate
   * - ibias
     - input
     - 20 uA sunk by the chip bias generator. The pin follows ``vdd``, so the sink must hold its current over the pin's voltage (a cascoded sink), because any change adds to pushing.
   * - itail
     - input
     - reference current, about 38 uA for 528 MHz at tt (150 uA in each ring tail)
   * - o1p to o4n
     - output
     - the eight ring nodes; I is cell 1, Q is cell 3
   * - vnb
     - output
     - NMOS bias, the gate of the 20 uA diode ``MNB`` (4 um / 2 um), for the control cells and the converters' tails
   * - vcb
     - output
     - NMOS cascode bias (5 uA in ``MNCB``), for the V-to-I converter's fixed share

The layout also labels ``vbp``, ``vtn``, ``vcn``, ``rep``, ``lrep``, ``vsref`` and ``va`` in the top cell, where the testbenches probe them.

.. figure:: img/ring_core_layout.png

   The ring core as built by ``layout/ring_core.py``: the four cells two by two (X1 X2 over X4 X3) on the left, with the ring wires in the column between them, and the bias block on the right under ``CT``, ``CA``, ``CB`` and ``CC``. Made by ``klayout -zz -r tools/layout_view.py -rd gds=build/gds/ring_core.gds -rd png=doc/img/ring_core_layout.png``.

The cell is 108.2 um x 52.4 um (5641 um2 in ``signoff run signoff/ring_vco.toml``), against 3074 um2 for the single-loop core. The four bias capacitors set the size of the bias block.

Sizing
------

``python -m badringsizer size`` writes ``design/ring_vco.json`` from a hand sizing on an EKV model of the kit's devices (fitted by ``tools/fit_hand_model.py``). The delay cell follows these steps:

- The stage delay is td = 1 / (2 N f) = 236.7 ps for N = 4 and 528 MHz, and the node capacitance is C = td Itail / (k Vsw), with k = 0.50 taken from a schematic run.
- The tail and its cascode are sized for a Vdsat of 0.12 V at tt and 27 C, and the input pair is widened until the crossing keeps 0.1 V above both at 1.1 V, ss and -40 C, with the pair's body effect.
- The loads carry the full tail current at 0.4 V with ``vbp`` at 0.42 V, and the MIM takes what is left of C after the devices, 34 fF of the core's layout capacitance, two converter inputs (2 x 8.6 fF) and 14.8 fF of the whole cell's wiring to them.

The layout share is calibrated on extractions. With the two-loop bias and wire resistance, the core ran at 510.9 MHz with 97.3 fF of MIM and 37.5 uA into ``itail``, which gives 34 fF a node. The extraction of ``ring_vco`` adds 13.7 to 15.4 fF of wiring to each ring node. The MIM is now 6.2 um square (58.7 fF), and every testbench of the core alone hangs 32 fF on each ring node in place of what the whole cell adds.

``badringsizer/replica.py`` sizes the bias network. Most sizes are choices recorded in the code with their reason. The cascode-bias resistors follow from the drop above, and the supply current of the core follows from the mirror ratios: 1.045 mA at tt, of which the ring takes 0.6 mA, the half replica and the load replica 0.15 mA, the cascode-bias branch and the ``itail`` input 0.11 mA, and the OTAs, boosters, output stage and bias chain 0.18 mA.

.. list-table:: Sizes (``design/ring_vco.json``)
   :header-rows: 1

   * - device
     - size
   * - input pair, loads
     - 30 um / 0.13 um (4 fingers), 3.5 um / 0.13 um (2 fingers)
   * - cascode and tail
     - 43.6 um / 0.2 um and 50.8 um / 0.3 um, 8 fingers each
   * - load capacitor
     - 7.8 um x 7.8 um, 92.5 fF
   * - half replica, load replica
     - half of one cell's devices; ``MLR`` equals ``MR3``
   * - sinks and diodes
     - ``MSI`` 12 um / 2 um, ``MLI`` 6 um / 2 um, ``MNS`` and ``MNB`` 4 um / 2 um
   * - OTA inputs
     - 1 um / 0.5 um
   * - ``CA``, ``CT``; ``CB``; ``CC``
     - 34 um square; 16 um; 10 um

Testbench ``core``
------------------

``benches/core.sp`` runs the extracted core (wire resistance included) with 20 uA from ``ibias``, 32 fF on each ring node for the converters and their wiring, and kicks the ring with a 50 uA, 0.3 ns current pulse into ``o1p`` at 0.2 ns. A first 20 ns run at 37.5 uA gives the frequency, and ``itail`` is scaled by (528 MHz / f)^1.3, the law measured on the schematic core (frequency as ``itail`` to the power 0.76). Three more runs use that ``itail``: 34 ns at 1.2 V with a 50 mV, 100 ps step of ``vdd`` at 20 ns, and 20 ns each at 1.1 V and 1.3 V. Each run starts from its own operating point, so the pushing windows see no leftover of a supply step.

signoff runs the deck through ``python3 -m badringsizer.corebench --command``, which runs the first two runs as one ngspice session and each supply run as a session of its own, then prints the figures. signoff's RC netlist of the core differs from one extraction of the same layout to the next, and on some of them the operating point at 1.1 or 1.3 V failed: at tt and -40 C only with ``.option noopiter``, at sf, 27 C and ff, 85 C only without it. Each session therefore tries its operating point without the option and then with it, and logs which one converged; a run that fails with both ends the command with an error. A staircase of ``vdd`` in one transient was tried in place of the separate runs and not kept, because 16 ns after each step the frequency still drifted (pushing read 15 to 19 %/V at ss and 85 C against 2 to 3 %/V from operating points). The figures:

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - f_mhz, f_low_mhz, f_high_mhz
     - whole periods of the differential crossing of cell 1 from 8 to 20 ns, at 1.2, 1.1 and 1.3 V
   * - pushing_pct_per_v
     - printed twice: (f(1.2) - f(1.1)) and (f(1.3) - f(1.2)), over f(1.2) and 0.1 V, signed
   * - swing_v, swing_ratio
     - peak-to-peak of ``o1p`` from 12 to 20 ns, and that over ``vdd`` less ``rep``
   * - idd_ma
     - mean current from the supply over whole periods, ``ibias`` and ``itail`` included
   * - t_start_ns
     - from the kick to 90 % of the settled differential peak
   * - settle_swing_ns, settle_current_ns
     - time after the step until the loop error (``lrep - vsref``, ``rep - vsref``), averaged over one ring period, stays within 1 mV of its value at the end of the window (1 mV is 0.25 % of the swing reference, about 0.25 % of frequency)
   * - overshoot_swing_pct, overshoot_current_pct
     - the excursion past that value on the side opposite to the first and largest one, as a share of it
   * - tau_swing_ns, tau_current_ns
     - time constant of a fit to the first fall of each error from 80 % to 20 % of its peak

A loop whose error has not settled by the end of its window prints neither settling figure, so its rows fail as not measured while the other figures still count.

The project rows on this testbench run at all five corners and -40, 27 and 85 C:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - kind
   * - core_pushing
     - magnitude at most 2 %/V (the plan's budget for the core)
     - binding
   * - core_pushing_stretch
     - magnitude at most 0.5 %/V
     - stretch
   * - swing_loop_settling, current_loop_settling
     - at most 10 ns
     - binding
   * - swing_loop_overshoot, current_loop_overshoot
     - at most 10 %
     - binding
   * - core_frequency, core_swing, core_swing_ratio, core_current, core_start, core_itail
     - as before
     - stretch

Results after extraction
------------------------

``signoff run signoff/ring_vco.toml`` on this landing's configuration passes drc, lvs and pex on all eight cells. The table below is the core testbench of that run at 15 points, made by ``python -m badringsizer.datasheet`` from the run's folders.

.. list-table:: Core testbench, extracted core with wire resistance
   :header-rows: 1

   * - point
     - f (MHz)
     - itail (uA)
     - current (mA)
     - pushing 1.1-1.2 / 1.2-1.3 V (%/V)
     - swing loop settling (ns)
     - swing loop overshoot (%)
     - current loop settling (ns)
     - current loop overshoot (%)
   * - tt -40 C
     - 528.5
     - 36.2
     - 0.985
     - 0.56 / 0.66
     - 8.05
     - 7.6
     - 8.61
     - 12.0
   * - tt 27 C
     - 528.0
     - 37.5
     - 1.015
     - 1.68 / 1.67
     - 5.25
     - 0.6
     - 6.37
     - 0.2
   * - tt 85 C
     - 527.6
     - 38.9
     - 1.049
     - 2.63 / 2.50
     - 8.71
     - 1.6
     - 8.49
     - 0.9
   * - ss -40 C
     - 527.5
     - 38.8
     - 1.044
     - -0.25 / -0.05
     - 8.51
     - 6.2
     - 8.81
     - 17.9
   * - ss 27 C
     - 526.8
     - 40.6
     - 1.082
     - 1.04 / 1.06
     - 9.63
     - 1.1
     - 9.33
     - 1.4
   * - ss 85 C
     - 526.1
     - 42.3
     - 1.126
     - 2.75 / 1.98
     - 10.79
     - 2.9
     - 7.23
     - 2.5
   * - ff -40 C
     - 529.3
     - 32.8
     - 0.909
     - 0.96 / 0.98
     - 7.27
     - 10.2
     - 6.83
     - 11.7
   * - ff 27 C
     - 528.8
     - 33.8
     - 0.934
     - 2.01 / 1.94
     - 5.03
     - 0.3
     - 6.33
     - 1.6
   * - ff 85 C
     - 528.6
     - 34.9
     - 0.962
     - 2.83 / 2.72
     - 9.01
     - 1.3
     - 8.77
     - 0.2
   * - sf -40 C
     - 528.7
     - 35.5
     - 0.971
     - 0.27 / 0.45
     - 7.99
     - 9.2
     - 8.63
     - 12.6
   * - sf 27 C
     - 528.2
     - 36.9
     - 1.001
     - 1.45 / 1.49
     - 4.85
     - 0.4
     - 6.25
     - 0.2
   * - sf 85 C
     - 527.8
     - 38.3
     - 1.035
     - 2.38 / 2.28
     - 7.99
     - 1.3
     - 8.19
     - 0.7
   * - fs -40 C
     - 528.3
     - 36.6
     - 0.992
     - 0.64 / 0.71
     - 8.13
     - 6.7
     - 8.63
     - 12.8
   * - fs 27 C
     - 527.9
     - 37.9
     - 1.022
     - 1.77 / 1.71
     - 7.97
     - 0.8
     - 6.41
     - 0.2
   * - fs 85 C
     - 527.5
     - 39.2
     - 1.058
     - 2.80 / 2.61
     - 9.55
     - 2.2
     - 8.71
     - 1.4

What the rows make of it:

- core_pushing: -0.25 to +2.83 %/V. 10 of the 30 slopes exceed 2 %/V, all at 85 C (worst +2.83 %/V at ff) or ff 27 C (+2.01 %/V). The stretch row holds at 4 of 30.
- Settling: the current loop settles in 6.3 to 9.3 ns at every point. The swing loop settles in 4.9 to 9.6 ns except at ss 85 C (10.79 ns).
- Overshoot: the swing loop stays under 10 % except at ff -40 C (10.2 %). The current loop exceeds 10 % at the five points at -40 C (11.7 to 17.9 %), where the OTAs' gm is highest.
- The misses stand in ``signoff/pending`` with these figures.

The core draws 0.91 to 1.13 mA at 528 MHz with the 32 fF loads. The plan's rebuilt budget (R17) gives the core 0.85 mA at tt (0.93 at ss) plus about 120 uA for the load replica and OTA B, 0.97 mA in all. The whole VCO draws 1.155 to 1.342 mA on the tune testbench (section Whole cell), under the 1.35 mA that the plan holds to.

Pushing by mechanism
--------------------

``python -m badringsizer pushing --without-body-effect --corner CORNER --temp T`` runs the schematic core at 37.5 uA into ``itail`` at 1.1, 1.2 and 1.3 V, once as drawn and once with the bodies of the input devices (``M1``, ``M2``, ``MR1``) on their own sources, as an isolated p-well would have them.

.. list-table:: Pushing of the schematic core with and without the input pairs' body effect
   :header-rows: 1

   * - point
     - as drawn (%/V)
     - bodies on sources (%/V)
     - body effect (%/V)
   * - ss -40 C
     - -0.27 / -0.02
     - -1.59 / -1.33
     - +1.3
   * - tt 27 C
     - +1.76 / +1.77
     - -0.95 / -0.88
     - +2.7
   * - ff 85 C
     - +3.00 / +2.90
     - -0.44 / -0.39
     - +3.4

The body effect is what the two loops leave: +1.3 %/V at ss and -40 C, +3.4 %/V at ff and 85 C. Without it the core would push -1.6 to -0.4 %/V at these points, inside the 2 %/V budget. The schematic core reads a little higher than the extracted one at ff and 85 C (3.00 against 2.85 %/V).

What remains with the bodies on their sources comes from the reference currents, which the DC runs of the development split as follows (schematic, ``itail`` fixed): the load replica's sink moves -0.9 to +0.6 %/V, the swing reference's copy of ``ibias`` +0.7 to +1.5 %/V (the PMOS copy of ``ibias`` sees a drain that does not follow its reference's), and the ring tails run 0.4 to 0.5 %/V ahead of the half replica. OTA A's offset now drifts by less than 0.1 mV over 1.1 to 1.3 V, and OTA B's by less than 0.05 mV. A rising swing reference lowers the frequency, so it partly cancels the body effect.

An isolated p-well for the input pairs was tried on a probe cell (an ``sg13_lv_nmos`` inside an NWell ring over nBuLay, the kit's ``isolbox``). It passes the kit's DRC, signoff's LVS and its extraction, and the bulk stays a net of its own, but the extraction drops the p-well's junction to nBuLay, about 1 fF/um2, which would sit on the pair's common source. A signed-off figure would then leave out about 60 fF a cell, so the isolated well is not used. Putting the junction into the schematic as the kit's ``isolbox`` device makes signoff's LVS fail, because it knows no such device.

Bias loops
----------

``python -m badringsizer loopgain`` breaks each loop at its OTA's sense input (1 GH from the loop's net, 1 F from an ac source) in a copy of the schematic netlist, and prints the crossing, phase margin and the loop-gain magnitude at 10 MHz at every corner, temperature, 1.1 and 1.3 V, and 0.6, 1.0 and 1.5 times the 528 MHz ``itail``:

.. list-table:: Loop gain of the schematic core at 30 points a row (5 corners, 3 temperatures, 1.1 and 1.3 V)
   :header-rows: 1

   * - loop
     - itail
     - crossing (MHz)
     - least margin
     - points under 60 degrees
   * - swing
     - 0.6 times
     - 53 to 177
     - 42.7 degrees at ss -40 C, 1.3 V
     - 9 of 30
   * - swing
     - 1.0 times
     - 16 to 143
     - 76.1 degrees at ss -40 C, 1.3 V
     - none
   * - swing
     - 1.5 times
     - 2.5 to 55
     - 93.0 degrees at ff 85 C, 1.1 V
     - none
   * - current
     - 0.6 times
     - 113 to 250
     - 39.2 degrees at ss -40 C, 1.3 V
     - 20 of 30
   * - current
     - 1.0 times
     - 85 to 262
     - 45.6 degrees at ss -40 C, 1.3 V
     - 8 of 30
   * - current
     - 1.5 times
     - 53 to 230
     - 64.5 degrees at ss -40 C, 1.3 V
     - none

The plan asks for 60 degrees in each loop. At the 528 MHz current the swing loop keeps 76 degrees or more, but the current loop falls under 60 degrees at 8 of the 30 points, all at -40 C, which matches the overshoot the settling runs show there. The command ends with 1 while any margin is under 60 degrees. At 0.6 times the current, the bottom of the tuning window, the load replica sits closer to saturation, its gain rises, and both margins fall below 60 degrees at -40 C. At 1.5 times the swing loop slows to a few MHz at ff and 85 C. This is the review's finding B2, which the tune testbench must cover at the window's ends.

``python -m badringsizer loops`` gives the hand estimate of each loop on the gm/ID tables: OTA A's gm times the output stage (gm of ``MNPD`` over gm of ``MPD``) times the load replica's gm over its gds, into ``CA``; and OTA B's gm times the half replica's tail gm and the load's output resistance, into ``CT`` and the gates on ``vtn``. At tt and 27 C it gives 63.7 and 102 MHz, so a loop-gain magnitude at 10 MHz of 16.1 and 20.2 dB, against 11 and 18 dB in the ac run; the hand model leaves out every loss and reads high. The time constants of the settling runs (1.2 ns for the swing loop, 3.3 ns for the current loop at tt and 27 C) do not follow the single-pole estimate (2.5 and 1.6 ns), because the zeros in series with ``CA`` and ``CT`` shape the response. ``tests/test_replica.py`` holds the 10 MHz gain to the ac run and keeps the time-constant comparison as a listed miss.

``python -m badringsizer presets`` sweeps the operating point at all five corners, three temperatures, 1.1 and 1.3 V and 0.3 to 1.6 times the 528 MHz ``itail``, and prints the largest current through either preset's follower: 0.01 nA, against a limit of 10 nA. With detectors a quarter this size (a first cut) the ``va`` preset sourced 9.9 uA at 0.3 times the current, which the review found (B3) and ``tests/test_presets.py`` now checks at ff and 85 C.

Start-up from a supply ramp
---------------------------

``python -m badringsizer ramp --corner CORNER --temp T --png FILE`` runs the extracted core from a 2 ns ramp of ``vdd`` with 37.5 uA into ``itail``, for 100 ns with the kick at 80 ns, and prints when each loop error stays inside 5 mV.

.. list-table::
   :header-rows: 1

   * - point
     - swing loop inside 5 mV
     - current loop inside 5 mV
     - ring
   * - ss -40 C
     - 91 ns
     - 87 ns
     - starts by itself at about 30 ns, full swing by 80 ns
   * - ff 85 C
     - 62 ns
     - 65 ns
     - 90 % of its swing 1.5 ns after the kick

.. figure:: img/ring_core_ramp_ss_m40.png

   Both loop errors and the ring from the supply ramp at ss and -40 C, extracted core. Made by ``python -m badringsizer ramp --corner ss --temp -40 --png doc/img/ring_core_ramp_ss_m40.png``.

.. figure:: img/ring_core_ramp_ff_85.png

   The same at ff and 85 C. Made by ``python -m badringsizer ramp --corner ff --temp 85 --png doc/img/ring_core_ramp_ff_85.png``.

Both loops start, with no state in which the bias sticks. They are slow: ``vbp`` has to come down from ``vdd`` through ``MNPD``, whose gate ``va`` the preset leaves well below its final value and OTA A then slews at about 6 mV/ns. The startup row (50 ns, a stretch row of the whole cell) will not be met this way; a faster start is left for the startup testbench.

Headroom at 1.1 V
-----------------

``python -m badringsizer headroom --corner CORNER --temp T`` runs the schematic core at its balanced operating point at 1.1 V and prints Vds - Vdsat (PSP's ``vdss``) of every transistor. At all 15 points the ring's input pairs and cascodes keep their margin, and the crossing testbench keeps 0.106 V at ss and -40 C (binding row crossing_margin, met). The exceptions, each at its worst point:

- By design in triode: the loads and the load replica (``M3``, ``M4``, ``MR3``, ``MLR``), and the start-up and preset detectors ``MSU2``, ``MDA``, ``MDB``, which hold their nodes low in steady state (down to -0.31 V).
- The long sinks and diodes at 85 C: ``MLI`` and ``MSI`` -0.12 V, ``MNB`` and ``MNS`` -0.10 V (ff). Each pair sits at the same drain voltage, held by its boosters, so the ratio still holds.
- The ``vcn`` branch: ``MXI`` -0.19 V (ff 85 C), ``MPX1``/``MPY1`` down to -0.08 V. The branch's current falls at hot corners and with it ``vcn``; the ring tails' Vds - Vdsat then falls to -0.02 V at ff and 85 C.
- The OTAs: output stage ``MNPD`` -0.09 V (ss 85 C); NMOS cascodes ``MNKA`` to ``MNKD`` down to -0.04 V (ff 85 C); mirrors ``MNMA`` to ``MNMD`` -0.03 V (-40 C); tails ``MNOT``/``MNOU`` -0.05 V (ss 85 C).
- The bias chain: ``MNV`` -0.13 V, ``MPB1``/``MPN1``/``MPC1`` down to -0.02 V, the boosters' sources ``MPBL``, ``MPBS``, ``MPBN`` down to -0.03 V.

The list comes from a run at all 15 points in the development; the finding F4 of the review table tracks it.

Tail faults under two loops
---------------------------

``python -m badringsizer tailfault --itail 37.87e-6 43.67e-6`` halves fingers in copies of the extracted core and runs each at 1.2 V with ``itail`` fixed at the clean core's 528 MHz value (37.87 uA at tt and 27 C, 43.67 uA at ss and 85 C, from the core testbench):

.. list-table::
   :header-rows: 1

   * - copy
     - fingers halved
     - tt 27 C
     - ss 85 C
   * - clean
     - none
     - 528.1 MHz, 1.026 mA
     - 526.1 MHz, 1.157 mA
   * - ring and half-replica tails halved
     - 36
     - 526.7 MHz, 1.029 mA
     - 524.7 MHz, 1.161 mA
   * - the load replica's sink ``MSI`` halved too
     - 38
     - 284.3 MHz, 0.592 mA
     - 291.0 MHz, 0.666 mA

The current loop absorbs the halved tails (0.3 % of frequency), as finding R13 says. Halving the sink as well takes the core to 54 % of its frequency, far out of the band codes' reach, so the faults tail_w_halved_tuning and tail_w_halved_current must halve ``MSI``.

Wire resistance
---------------

The ring core is extracted with wire resistance (``parasitics = "rc"`` for ``ring_core``); its 1138 wire resistors and 2153 capacitors make it the slowest cell to simulate. ``python -m badringsizer rate NETLIST --step STEP --cell CELL`` runs 20 ns at tt on one thread with 37.5 uA into ``itail``:

.. list-table::
   :header-rows: 1

   * - netlist
     - print step
     - s per simulated ns
     - f (MHz)
     - current (mA)
   * - ``ring_core``, wire resistance
     - 20 ps
     - 2.67
     - 524.1
     - 1.017
   * - ``ring_core``, wire resistance
     - 5 ps
     - 6.95
     - 524.4
     - 1.017
   * - ``ring_core_c``, capacitance only
     - 20 ps
     - 0.23
     - 536.5
     - 1.033
   * - ``ring_core_c``, capacitance only
     - 5 ps
     - 0.54
     - 536.7
     - 1.033

The 20 ps step gives 0.06 % less frequency than 5 ps and the same current, on both netlists, so the testbenches keep 20 ps. The wire resistance lowers the frequency by 2.3 % and the current by 1.5 %. The rates were read while other runs shared the machine's eight cores, so they are upper bounds; the core testbench took 193 s for its 94 ns in the sign-off run (2.1 s/ns).

.. list-table:: Simulated time of the configuration's testbenches (``signoff run signoff/ring_vco.toml``, eight cores)
   :header-rows: 1

   * - testbench
     - cell
     - points
     - simulated per point
     - core-minutes
   * - core
     - ``ring_core``, wire resistance
     - 15
     - 94 ns at about 2.1 s/ns
     - 49
   * - pnoise
     - ``ring_core_c``, capacitance only
     - 3
     - 600 ns at about 0.3 s/ns
     - 9
   * - converter
     - ``converter``
     - 15
     - 16 ns
     - under 2
   * - crossing
     - ``delay_cell``
     - 15
     - dc
     - under 1

The specification check of that run took 620 s of wall time. ``tests/test_budget.py`` holds every deck to its simulated-ns budget in ``badringsizer/budget.py``.

The noise testbench needs a 564 ns record, which at the resistive rate would exceed its 20-minute limit, so it runs ``ring_core_c``: the same layout under a second name (``python3 layout/ring_core.py build/gds/ring_core_c.gds ring_core_c``, and the netlist with its subcircuit renamed), which signoff extracts with capacitance only.

Findings of the first runs
--------------------------

The ring does not switch fully. With triode loads and 0.4 V of swing, the gain of a cell at the crossing is bounded by about (gm/ID) (Vsw / 2), near 3 even in weak inversion, so the four-stage ring runs close to its linear regime and reaches about half of the replica swing (0.16 to 0.22 V in the table above). In schematic probes of the first core, input pairs of 10 to 80 um all swung 0.20 to 0.25 V against 0.40 V in the replica, and a cross-coupled NMOS pair on a third of the tail current reached 0.32 V at 40 % more current. The delay still follows the replica, because the load resistance is Vsw / Itail in both regimes. The stretch rows core_swing and core_swing_ratio track it.

The first core, with one replica loop and the tail gate fixed by the ``itail`` mirror, pushed +5.6 and +4.9 %/V at tt with an ideal ``itail`` (extracted), because the replica's tail current followed its drain. The two-loop bias above replaced it.

Testbench ``crossing``
----------------------

``benches/crossing.sp`` checks the tail stack of one extracted delay cell at the crossing. Both inputs take the same voltage, the loads get a fixed ``vbp`` of 0.25 V, and the core's cascode-bias branch at four times its size (kit devices outside the cell, which ``tests/test_budget.py`` holds to the sizes of ``design/ring_vco.json``) sets 150 uA in the tail. A DC sweep lowers the input common mode, and the figure crossing_margin_v is how far it can fall below vdd - 0.2175 V (the crossing at the worst-case swing) before the tail current drops 2 % below its value there. The binding project row crossing_margin asks for 0.1 V at 1.1 V at all 15 points. The worst point is ss at -40 C with 0.106 V.

Testbench ``pnoise``
--------------------

``benches/pnoise.sp`` gives the locked stretch row phase_noise its figure on ``ring_core_c``, the core alone with capacitance-only extraction and 32 fF on each ring node in place of the converters and the cell's wiring. It stays there now that ``ring_vco`` exists: on the whole cell the 600 ns record would cost about 14 minutes a corner at 1.4 s per simulated ns, some 40 core-minutes in all, and the configuration with its faults already runs past its 30 minutes (section Testbench budget). The converters' and the control pair's own noise are therefore not in the figure. It finds the ``itail`` for 528 MHz with two 18 ns runs and a secant step. It then biases a stand-alone delay cell at the ring's operating point (inputs and shorted outputs at the mean ring voltage, ``vbp`` from the core, tail from a copy of the core's cascode-bias branch) and reads the short-circuit noise current of its outputs with ``.noise`` at 528 MHz. A floating trnoise source of that density goes across the outputs of each of the four cells, with a 20 ps step and an amplitude of sqrt(S / (2 x 20 ps)). The last run lasts 564 ns, and ``python3 -m badringsizer.pnoise`` takes the period jitter from about 287 periods after 20 ns and prints L(1 MHz) = 10 log10(f0^3 sigma_T^2 / (1 MHz)^2), the white-noise case.

.. list-table:: ``signoff run signoff/ring_vco.toml``, stretch row phase_noise (at most -90 dBc/Hz)
   :header-rows: 1

   * - corner
     - L(1 MHz) (dBc/Hz)
     - rms period jitter (fs)
     - noise density (pA/rtHz)
   * - tt
     - -92.5
     - 1946
     - 4.62
   * - ss
     - -93.0
     - 1840
     - 4.81
   * - ff
     - -90.3
     - 2506
     - 4.47

The figure is a score, not a gate: trnoise does not repeat under ``signoff``, and earlier whole runs moved by up to 1 dB at ff, which is the worst each time. The bias network's noise is left out. It is mostly the flicker noise of the load replicas ``MLR`` and ``MR3``, which the loops copy onto the ring's loads and tails through ``vbp`` and ``vtn``, and it alone fails the stretch row at 1 MHz at tt, ss and ff (finding B4). The figure above covers only the delay cells' white noise.

Control input
-------------

Two cells turn ``vctrl`` and the band code into the reference current of the ring: ``vi_converter`` makes a current from ``vctrl`` and mirrors it onto the gate ``vrp``, and ``band_dac`` copies that current, scaled by ``band[3:0]``, into the core's ``itail``. Both are drawn, laid out and judged by ``signoff`` as cells of their own, and ``ring_vco`` places them beside the core. The schematics ``xschem/vi_converter.sch`` and ``xschem/band_dac.sch`` are written by ``tools/control_schematics.py`` from ``badringsizer/control_cells.py``, which the layout scripts ``layout/vi_converter.py`` and ``layout/band_dac.py`` read too.

V-to-I converter
~~~~~~~~~~~~~~~~

- ``MV`` (4 um / 0.5 um), the converter device, has ``vctrl`` on its gate and 28 kohm of rppd (``RV1`` to ``RV5``, five segments of 10.5 um) from its source to ``vss``. ``vctrl`` drives gates only.
- ``MVC`` (128 um / 4 um), above ``MV`` with its gate on ``vctrl`` too, is a self-cascode: its source ``dv`` sits at ``vctrl`` less its own threshold, so ``MV`` keeps its drain voltage at the top of the window, where a cascode on a fixed bias put ``MV`` in triode at ff and 85 C.
- ``MF`` (L = 8 um) copies ``vnb``, the core's 20 uA NMOS bias, as the fixed share of 6 uA into the same node ``dv``. ``MFC`` (32 um / 1 um, gate on the core's cascode bias ``vcb``) carries it while ``vctrl`` is below ``vcb``, so at ``vctrl`` = 0 V, with ``MV`` and ``MVC`` off, the fixed share still flows and the ring can start from an empty loop filter (second review, case 1).
- ``MPD`` (64.5 um / 2 um), the PMOS diode on ``vrp``, takes the sum. It is the input of the DAC's mirror.

.. list-table:: Ports of ``vi_converter``
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - vctrl
     - input
     - control voltage, gates only
   * - vnb
     - input
     - the core's NMOS bias (20 uA in ``MNB``, 4 um / 2 um), source of the fixed share
   * - vcb
     - input
     - the core's NMOS cascode bias (5 uA in ``MNCB``)
   * - vrp
     - output
     - gate of the reference mirror, the diode ``MPD``

``ring_core`` brings out ``vnb`` and ``vcb`` as ports for both cells.

Band DAC
~~~~~~~~

- ``MS0`` (104.2 um / 2 um) is the base source: with ``MPD`` it sets the gain at code 0, 1.616.
- ``MS1`` to ``MS15`` (6.0 to 13.2 um / 2 um) are the branches. Branch k adds 5.76 % of the current of all below it, so the 16 codes form an equal-ratio series with a span of 1.0576^15 = 2.317 (second review, case 5). Branch k conducts for every code from k on: its drain ``s<k>`` reaches the common node ``sum`` through a series-parallel network of PMOS switches (2 um / 0.13 um) on the inverted band bits, the comparison ``band >= k`` drawn as a network. The 15 networks take 49 switches; four inverters (``MIP*``, ``MIN*``) make the inverted bits.
- ``MO`` (12 um / 0.3 um) is the output cascode from ``sum`` to ``iout``. Its gate is regulated by the booster ``MBO`` (16 um / 0.5 um, gate on ``sum``) against the sink ``MNO`` (a copy of ``vnb``), which holds ``vdd - sum`` at the booster's own source-gate voltage whatever the output node does.

.. list-table:: Ports of ``band_dac``
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - band0 to band3
     - input
     - band code at CMOS levels, band3 the MSB
   * - vrp
     - input
     - gate of the reference mirror, from ``vi_converter``
   * - vnb
     - input
     - the core's NMOS bias, for the booster's sink
   * - iout
     - output
     - the reference current, into the core's ``itail``

Sizing
~~~~~~

``python -m badringsizer vi`` searches the degeneration and the fixed share on the hand model of the degenerated device and the core's measured tuning law (the frequency of the extracted core at two ``itail`` values at each point, fitted as f = a itail^b). It picks 28 kohm and 6 uA, with the DAC gain that puts 528 MHz at tt, 27 C and 0.6 V between codes 7 and 8; its worst margin against tuning_low, tuning_high and kvco is +10.9 % at sf and -40 C, on paper.

``python -m badringsizer vi --write`` then draws both cells from that cut and trims them on the control testbench itself, at tt and 27 C, on its own subcircuits: each branch width is scaled by the current that branch should add over the one it adds, and ``MF`` by the fixed share over the reference current at ``vctrl`` = 0 V. The finger count of each branch stays with its geometric width, because a count that changed with the trim moved the branch's current by the kit's narrow-width effect and the trim did not settle. Two passes take the steps from 5.67 to 5.84 % to 5.756 to 5.763 %. The result is ``design/control.json``, which ``python -m badringsizer size`` copies into ``design/ring_vco.json``.

The nominal step of 5.76 % leaves 0.24 % under the 6 % limit for mismatch and 0.7 % over the 2.3 span for the corners, where the span falls to 2.309 at ff and 85 C (schematic). The branches' smallest device is 6 um / 2 um, sized for a sigma of the largest step near 0.035 %.

.. figure:: img/vi_converter_layout.png
   :width: 45 %

   ``vi_converter``, 39.7 um x 42.8 um (1700 um2).

.. figure:: img/band_dac_layout.png
   :width: 45 %

   ``band_dac``, 43.8 um x 48.3 um (2112 um2): the inverters and the booster's sink at the bottom, two rows of switches, three rows of the mirror (the branches and ``MS0``, with ``MO`` and ``MBO``) at the top.

``MVC`` and ``MS0`` are drawn in two parts each, because ties at the ends of one row cannot reach their middles; the parts add up to the sizes of the schematic, and LVS merges them. Both cells pass signoff's drc, lvs and pex and the kit's antenna deck (``make antenna``).

Testbench ``control``
~~~~~~~~~~~~~~~~~~~~~

``benches/control.sp`` holds both extracted cells, as the ``ring_vco`` cell will join them. The bench makes ``vnb`` and ``vcb`` as the core does, with 20 uA in a copy of ``MNB`` and 5 uA in a copy of ``MNCB``, and loads ``iout`` with a copy of the core's ``itail`` diode ``MLI``. The converter has its own ammeter, so the reference current is measured apart from the DAC. Three DC sweeps: all 16 codes at ``vctrl`` = 0.6 V, ``vctrl`` from 0 to 1.2 V in 50 mV steps at code 8, and ``vdd`` 0.1 V either side of nominal at 0.6 V and code 8 with the bias currents held. ``python3 -m badringsizer.controlbench`` reads the three files and prints the figures. The sizer's trim runs the same deck on its own subcircuits.

The project rows, at all five corners and -40, 27 and 85 C:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - control_step
     - largest rise from one code to the next, over the lower code's current, at 0.6 V
     - at most 6 %
   * - control_step_mismatch
     - the same, mean + 3 sigma of 40 fixed-seed mismatch samples at tt
     - at most 6 %
   * - control_span
     - code 15 over code 0 at 0.6 V
     - at least 2.3
   * - control_supply
     - output current change from vdd - 0.1 V to vdd + 0.1 V, over its value at vdd, per volt, at 0.6 V and code 8
     - within 0.5 %/V
   * - control_fixed_share
     - reference current at ``vctrl`` = 0 V over the fixed share of the design (6 uA)
     - at least 0.9
   * - control_monotonic
     - smallest rise of the output current between 50 mV steps of ``vctrl`` from 0 to 1.2 V
     - at least 0
   * - control_current_035, _060, _085
     - output current at 0.35, 0.6 and 0.85 V, code 8
     - printed

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/ring_vco.toml control`` on the netlists that ``signoff run signoff/ring_vco.toml --only drc,lvs,pex`` extracted from these layouts (capacitance only), and ``python -m badringsizer.datasheet --bench control --run build/signoff/ring_vco.sim.control`` made the table. The sign-off run of CI repeats them.

.. list-table:: ``signoff sim signoff/ring_vco.toml control`` on the extracted pair
   :header-rows: 1

   * - point
     - largest step (%)
     - smallest step (%)
     - span
     - supply (%/V)
     - reference alone (%/V)
     - I(0 V) / fixed share
     - I at 0.35 V (uA)
     - I at 0.6 V (uA)
     - I at 0.85 V (uA)
   * - tt -40 C
     - 5.769
     - 5.754
     - 2.3164
     - 0.60
     - 0.44
     - 1.053
     - 19.34
     - 34.75
     - 53.12
   * - tt 27 C
     - 5.762
     - 5.756
     - 2.3165
     - 0.65
     - 0.55
     - 1.003
     - 20.96
     - 36.10
     - 53.77
   * - tt 85 C
     - 5.766
     - 5.750
     - 2.3153
     - 0.76
     - 0.67
     - 0.976
     - 22.70
     - 37.43
     - 54.37
   * - ss -40 C
     - 5.764
     - 5.749
     - 2.3158
     - 1.14
     - 0.48
     - 1.117
     - 18.30
     - 31.22
     - 47.93
   * - ss 27 C
     - 5.770
     - 5.747
     - 2.3164
     - 0.90
     - 0.58
     - 1.053
     - 19.28
     - 32.32
     - 48.40
   * - ss 85 C
     - 5.772
     - 5.744
     - 2.3165
     - 0.86
     - 0.69
     - 1.015
     - 20.66
     - 33.54
     - 49.01
   * - ff -40 C
     - 5.794
     - 5.738
     - 2.3162
     - 0.50
     - 0.43
     - 0.997
     - 21.18
     - 39.15
     - 59.49
   * - ff 27 C
     - 5.780
     - 5.742
     - 2.3157
     - 0.63
     - 0.55
     - 0.960
     - 23.28
     - 40.69
     - 60.22
   * - ff 85 C
     - 5.763
     - 5.719
     - 2.3093
     - 0.84
     - 0.68
     - 0.944
     - 25.27
     - 41.92
     - 60.33
   * - sf -40 C
     - 5.784
     - 5.744
     - 2.3164
     - 0.52
     - 0.43
     - 1.085
     - 18.73
     - 33.46
     - 51.70
   * - sf 27 C
     - 5.773
     - 5.752
     - 2.3163
     - 0.60
     - 0.53
     - 1.028
     - 20.13
     - 34.75
     - 52.27
   * - sf 85 C
     - 5.761
     - 5.742
     - 2.3135
     - 0.74
     - 0.63
     - 0.996
     - 21.75
     - 36.01
     - 52.74
   * - fs -40 C
     - 5.762
     - 5.753
     - 2.3161
     - 0.83
     - 0.46
     - 1.025
     - 20.04
     - 36.05
     - 54.54
   * - fs 27 C
     - 5.766
     - 5.752
     - 2.3165
     - 0.76
     - 0.58
     - 0.981
     - 21.83
     - 37.44
     - 55.25
   * - fs 85 C
     - 5.769
     - 5.747
     - 2.3160
     - 0.82
     - 0.70
     - 0.959
     - 23.66
     - 38.80
     - 55.92

What the rows make of it:

- control_step: 5.761 to 5.794 % at the 15 points; with mismatch, 5.957 % at 3 sigma (40 samples at tt, largest steps 5.79 to 5.94 %, sigma 0.035 %).
- control_span: 2.309 (ff 85 C) to 2.317.
- control_fixed_share: 0.944 (ff 85 C) to 1.117 (ss -40 C). ``MF``'s length differs from ``MNB``'s, so its copy follows the corner; the trim set it to 1.00 at tt and 27 C.
- control_monotonic: every rise is positive. Below about 0.3 V the current barely moves (1.8e-5 uA a step at ss and -40 C), because ``MV`` is off and the fixed share alone flows.
- control_supply: missed at all 15 points, +0.50 to +1.14 %/V against 0.5 %/V, worst at ss and -40 C. The reference current alone moves +0.43 to +0.70 %/V, so the converter misses on its own; the DAC adds up to 0.66 %/V at ss and -40 C, where ``MBO``'s source-gate voltage leaves ``MO`` too little drain voltage at 1.1 V and the booster runs out of gain. The miss stands in ``signoff/pending`` with its figure.

Why the converter misses: the devices of this kit change their current by 9 to 40 %/V of drain voltage (L = 8 um to 0.5 um), and at 1.1 V there is no room for a cascode on a fixed bias above a source that sits at ``vctrl`` less a threshold. The self-cascode follows ``vctrl`` and shields ``dv`` from ``vrp`` by about 40 times, which leaves 0.4 to 0.7 %/V. Tried in the development, on the sizer's own subcircuits at the 15 points, and not kept:

- A regulated cascode for ``MV`` on a fixed booster (gate on ``dv``): ``dv`` sat at the booster's Vgs, which falls at ff and 85 C just where ``MV`` needs more drain voltage, and the curve flattened above 0.6 V (37.5 to 40.0 uA from 0.6 to 0.85 V at ff and 85 C).
- A separate fixed-share path with its own cascode: plain, +0.6 to +0.9 %/V on the fixed share; regulated, up to +3.5 %/V at tt and far more where the fixed device fell into triode, because the booster's load current followed ``vdd``.
- A follower ``MT`` on ``vctrl`` and a booster ``MB`` that holds ``dv`` a few tenths under it, driving ``MVC``'s gate: the reference moved +0.35 to +0.76 %/V and the output +0.36 to +1.04 %/V, because the follower's drain at ``vdd`` moves its Vgs by about 15 mV/V and ``dv`` follows it. Four more devices and a loop of its own for 0.1 %/V were not worth keeping.

A fix that would hold: an amplifier that forces the converter's drain node to a voltage referred to ``vss``, so that no device of the reference sees ``vdd``, with a matching regulation of the DAC's ``sum`` node. That is a two-stage loop with its own compensation, left to a later issue (review finding C1).

Hand model against the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m badringsizer vi --compare --run build/signoff/ring_vco.sim.control`` holds the sizer's prediction (the DAC's width ratio times the fixed share plus the hand model of ``MV`` with its degeneration and body effect) against the extracted pair at code 8, at the three points the issue names and at sf and fs at 27 C:

.. list-table::
   :header-rows: 1

   * - point
     - 0.35 V (uA): predicted / bench
     - 0.6 V
     - 0.85 V
   * - tt 27 C
     - 23.20 / 20.96 (+10.7 %)
     - 39.08 / 36.10 (+8.2 %)
     - 56.77 / 53.77 (+5.6 %)
   * - ss -40 C
     - 18.01 / 18.30 (-1.6 %)
     - 32.00 / 31.22 (+2.5 %)
     - 48.48 / 47.93 (+1.1 %)
   * - ff 85 C
     - 29.35 / 25.27 (+16.1 %)
     - 46.98 / 41.92 (+12.1 %)
     - 66.14 / 60.33 (+9.6 %)
   * - sf 27 C
     - 21.86 / 20.13 (+8.6 %)
     - 37.43 / 34.75 (+7.7 %)
     - 55.04 / 52.27 (+5.3 %)
   * - fs 27 C
     - 24.51 / 21.83 (+12.3 %)
     - 40.66 / 37.44 (+8.6 %)
     - 58.45 / 55.25 (+5.8 %)

One of the 15 misses by more than 15 %: ff and 85 C at 0.35 V, +16.1 %, listed in ``signoff/pending`` as sizer:control_current. The hand model reads high everywhere but at ss and -40 C, most at the bottom of the window; it leaves out the DAC mirror's drain-voltage difference (``MPD`` at its own Vsg, the branches at ``MBO``'s) and the self-cascode. ``tests/test_control.py`` keeps the same comparison on the schematic as a listed miss (expected to fail), and holds the tt point at 0.6 V to 15 %.

Area
~~~~

The two cells take 3812 um2. With the core (5641 um2) and the four converters and four dummy inputs (163 and 111 um2), the cells alone come to 10548 um2, over the 10000 um2 of the area row before any wiring of the whole cell, which is 12144 um2 (section Whole cell). The largest parts are the mirror devices of the DAC (sized for the mismatch row), ``MVC`` (512 um2 of gate) and the core's two compensation capacitors (2 x 1156 um2). Review finding C2 tracks it.

Whole cell
----------

``ring_vco`` joins the parts as the plan has them. The DAC's output ``iout`` is the core's ``itail``, and ``vnb`` and ``vcb`` leave the core for the V-to-I converter, the DAC's booster and the converters' tails. Cells 1 and 3 each drive two converters, one for each polarity (``ip`` and ``in`` from cell 1, ``qp`` and ``qn`` from cell 3). Cells 2 and 4 each drive two dummy inputs, so every ring node carries two converter inputs. The schematic ``xschem/ring_vco.sch`` is written by ``tools/ring_vco_schematic.py`` from the instance list in ``badringsizer/ring_vco.py``, and the layout script ``layout/ring_vco.py`` reads the same list.

.. list-table:: Ports of ``ring_vco``
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 1.2 V, the VCO rail
   * - vss
     - supply
     - ground, the only net that taps the substrate
   * - vctrl
     - input
     - control voltage, 0.35 to 0.85 V at 1.2 V, gates only. The loop must hold it inside the window, because at slow corners and -40 C the converters stop toggling just above it (at 1.1 V already at its top) while the ring runs on.
   * - ibias
     - input
     - 20 uA sunk by the chip bias generator. The pin follows ``vdd``, so the sink must hold its current over the pin's voltage (a cascoded sink), because any change adds to pushing.
   * - band0 to band3
     - input
     - band code at CMOS levels, band3 the MSB
   * - ip, in
     - output
     - I phase at CMOS levels, from cell 1
   * - qp, qn
     - output
     - Q phase, lagging I by 90 degrees, from cell 3

.. figure:: img/ring_vco_layout.png

   ``ring_vco`` as built by ``layout/ring_vco.py``: the four converters (outer column) and the four dummies (inner column) on the left, the ring core in the middle, and the band DAC and the V-to-I converter on the right. Made by ``klayout -zz -r tools/layout_view.py -rd gds=build/gds/ring_vco.gds -rd png=doc/img/ring_vco_layout.png -rd width=1500 -rd height=420``.

The cell is one row at the core's height: 231.7 um x 52.4 um, 12144 um2, against the 10000 um2 of the area row (review finding W5). Each ring node leaves the ring's spine at its nearer end and runs out in Metal5 over the ring's outer device rows, 33.7 um for all eight, then 14.2 um of Metal4 in the gutter between the converters and the dummies. In the gutter every ring track lies between two quiet neighbours (a supply, ``vnb`` or a shield). The extraction of ``ring_vco`` gives each ring node 13.7 to 15.4 fF more wiring than the core alone, which the MIM now gives up (Sizing). The outputs leave on the left edge in Metal3, the inputs on the bottom edge in Metal4, and ``vdd`` and ``vss`` run on 2.5 um Metal5 rails. The cell passes signoff's drc, lvs and pex (capacitance only, as the plan has it) and the kit's antenna deck.

Testbench ``tune``
~~~~~~~~~~~~~~~~~~

The testbench is a command, ``python3 -m badringsizer.tunebench``, which signoff runs once for each of the 15 points on the extracted cell. It writes ``benches/tune.sp`` with the corner's header, the netlist, the band code and a list of runs, and each run starts from its own operating point with ``vctrl`` and ``vdd`` set, the start kick (50 uA for 0.3 ns into ``o1p``), 20 fF on each output pin and 20 uA out of ``ibias``. Every run lasts 7 ns for the kick, the ring's start and the loops' answer to the oscillation, then a 10 ns measuring window, at least two whole periods down to 300 MHz. The slowest start is at 0.35 V at ff and 85 C, where a window from 5 ns read a drift of 0.96 % and one from 6 ns 0.009 %. A first version held ``vctrl`` in plateaus of one transient; the frequency was still moving at the end of 20 ns plateaus, because the DAC mirror's gate is slow (review finding W3). From an operating point no figure waits on a step, and the project row tune_settled holds the measuring windows to a drift of the period of at most 0.5 % from their first half to their second. The runs were 8 ns and 14 ns long in the first sign-off of the cell. They were shortened, and the curve searched rather than run whole, when the faults came, because a fault's run of the tune testbench gets two of the eight cores (review finding Q2).

Per point:

- Band check. A run at ``vctrl`` = 0.6 V at the code that the sizer predicts for the point (``design/tune.json``), then a jump to the code nearest 535 MHz by the known step ratio of the frequency (the DAC's 1.0576 to the power of the core's law), and once two codes are measured, by their measured ratio. The check stops when the code it would choose has been run, at most three runs, and keeps the measured code nearest 535 MHz.
- Tuning curve. ``vctrl`` on the 50 mV grid from 0.35 to 0.85 V with the chosen code. The band check's last run is the grid point at 0.6 V, and the ends are run next: f_low_mhz and f_high_mhz. Straight lines through the measured points then place 495 and 528 MHz, and the ends of the 50 mV steps that should hold them are run, in rounds, until two neighbouring grid points hold each target (at most four rounds, usually one or two runs). kvco_mhz_per_v is the slope over the step that holds 495 MHz and over the one that holds 528 MHz. A target outside the measured ends is not searched.
- The 528 MHz point. ``vctrl`` is interpolated on the curve for 528 MHz. One run there with a window of 20 periods gives idd_ma (mean ``vdd`` current plus the 20 uA of ``ibias``) and iq_error_deg (the lag of Q behind I, the mean of the rising and falling differential crossings, less 90 degrees). Two more runs at 1.1 and 1.3 V give pushing_pct_per_v, printed twice and signed.

A point whose curve does not reach 528 MHz prints no current, lag or pushing, so those rows fail as not measured and the run stays valid. A failed ngspice run ends the command with an error. The figures:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
   * - f_low_mhz
     - tuning_low (locked)
     - at most 450 MHz
   * - f_high_mhz
     - tuning_high (locked)
     - at least 620 MHz
   * - kvco_mhz_per_v
     - kvco (locked)
     - 300 to 900 MHz/V
   * - idd_ma
     - supply_current (locked)
     - at most 1.5 mA
   * - pushing_pct_per_v
     - pushing (locked)
     - within 5 %/V
   * - iq_error_deg
     - iq_error_corners (locked)
     - within 2 degrees
   * - drift_pct
     - tune_settled (project)
     - at most 0.5 %
   * - f_lock_mhz
     - tune_lock (project)
     - within 1 % of 528 MHz, the run that current, lag and pushing use
   * - band_code, band_runs, f_cal_mhz, vctrl_528_v, curve_NNNmv_mhz
     - tune_band, tune_band_runs, tune_calibration, tune_vctrl_528 (stretch), the curve printed only
     - printed

``tests/test_tune.py`` holds the measurements: the lag of synthetic edges with a known lag and a known converter offset comes back within 0.05 degrees, I and Q swapped give the opposite sign, and a lag 2.05 degrees off 90 is reported as such. The Kvco, pushing and range arithmetic is held to cases just past 300 and 900 MHz/V, 5 %/V and 450 and 620 MHz, the band choice to unequal distances from 535 MHz in both orders, the current to a hand calculation, and a missing or garbled waveform, a missing prediction and a code outside 0 to 15 fail.

Simulation rate and step
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m badringsizer rate NETLIST --cell ring_vco --step STEP --ns 30`` runs the tune testbench's deck once for 30 ns at tt, 27 C, code 8 and 0.6 V on one thread, operating point included. On the netlist that the sign-off run extracted (capacitance only):

.. list-table::
   :header-rows: 1

   * - print step
     - s per simulated ns
     - f (MHz)
     - current (mA)
   * - 20 ps
     - 1.04
     - 558.0
     - 1.31
   * - 5 ps
     - 2.92
     - 558.2
     - 1.31

The rates were read while other runs shared the eight cores, so they are upper bounds. The 20 ps step reads 0.04 % less frequency and the same current, and the testbench keeps it. ``tests/test_tune.py`` repeats the comparison at each CI run on the schematic at tt, 27 C for frequency, current and lag, within 0.5 %, 1 % and 0.3 degrees. In the first sign-off run of the cell the tune testbench, with the whole 11-point curve and 22 ns runs, simulated 5612 ns over its 15 points at about 1.0 s/ns, 96 core-minutes. The section Testbench budget below gives every testbench's cost in the sign-off run of this landing.

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The table is ``python -m badringsizer.datasheet --bench tune`` on the sign-off run of this landing (``signoff run signoff/ring_vco.toml``, 1.2 V, capacitance-only extraction of ``ring_vco``, runs of 7 ns start and 10 ns window, the curve searched).

.. list-table:: Tune bench at 15 points
   :header-rows: 1

   * - point
     - code
     - f at 0.6 V (MHz)
     - f at 0.35 V (MHz)
     - f at 0.85 V (MHz)
     - Kvco at 495 / 528 MHz (MHz/V)
     - vctrl at 528 MHz (V)
     - f there (MHz)
     - current (mA)
     - pushing 1.1-1.2 / 1.2-1.3 V (%/V)
     - I/Q error (deg)
     - drift (%)
   * - tt -40 C
     - 7
     - 531.2
     - 331.9
     - 730.3
     - 840 / 840
     - 0.596
     - 528.0
     - 1.209
     - 1.99 / 1.91
     - -0.23
     - 0.13
   * - tt 27 C
     - 7
     - 534.2
     - 347.5
     - 720.4
     - 775 / 776
     - 0.592
     - 528.0
     - 1.245
     - 3.08 / 2.99
     - -0.23
     - 0.09
   * - tt 85 C
     - 7
     - 540.1
     - 367.3
     - 713.2
     - 711 / 714
     - 0.583
     - 528.0
     - 1.290
     - 4.22 / 3.86
     - -0.23
     - 0.02
   * - ss -40 C
     - 10
     - 526.1
     - 344.2
     - 723.9
     - 816 / 817
     - 0.602
     - 527.9
     - 1.252
     - 2.21 / 1.57
     - -0.27
     - 0.10
   * - ss 27 C
     - 10
     - 524.6
     - 350.2
     - 707.7
     - 749 / 750
     - 0.605
     - 527.9
     - 1.295
     - 3.13 / 2.64
     - -0.28
     - 0.09
   * - ss 85 C
     - 10
     - 524.7
     - 361.1
     - 693.8
     - 689 / 691
     - 0.605
     - 528.0
     - 1.342
     - 4.28 / 3.49
     - -0.29
     - 0.02
   * - ff -40 C
     - 3
     - 528.9
     - 320.4
     - 728.0
     - 849 / 849
     - 0.599
     - 527.9
     - 1.155
     - 2.01 / 2.10
     - -0.23
     - 0.15
   * - ff 27 C
     - 3
     - 534.7
     - 341.3
     - 721.9
     - 794 / 787
     - 0.592
     - 528.0
     - 1.187
     - 3.16 / 3.19
     - -0.23
     - 0.05
   * - ff 85 C
     - 2
     - 525.5
     - 356.5
     - 691.5
     - 691 / 684
     - 0.604
     - 528.0
     - 1.243
     - 4.43 / 4.12
     - -0.20
     - 0.03
   * - sf -40 C
     - 7
     - 528.2
     - 330.3
     - 730.0
     - 848 / 848
     - 0.600
     - 528.0
     - 1.186
     - 1.10 / 1.25
     - -0.32
     - 0.18
   * - sf 27 C
     - 7
     - 530.1
     - 342.5
     - 718.0
     - 783 / 783
     - 0.597
     - 527.9
     - 1.223
     - 2.34 / 2.36
     - -0.32
     - 0.08
   * - sf 85 C
     - 7
     - 532.4
     - 358.3
     - 706.5
     - 717 / 719
     - 0.594
     - 528.0
     - 1.265
     - 3.42 / 3.20
     - -0.31
     - 0.02
   * - fs -40 C
     - 7
     - 535.1
     - 335.9
     - 733.9
     - 833 / 833
     - 0.591
     - 527.9
     - 1.230
     - 3.30 / 3.04
     - -0.17
     - 0.05
   * - fs 27 C
     - 7
     - 538.7
     - 353.5
     - 724.6
     - 767 / 769
     - 0.586
     - 527.9
     - 1.267
     - 4.04 / 3.92
     - -0.17
     - 0.11
   * - fs 85 C
     - 6
     - 525.6
     - 361.6
     - 691.3
     - 678 / 676
     - 0.604
     - 527.9
     - 1.318
     - 5.10 / 4.79
     - -0.17
     - 0.02

Every locked tune row is met at all 15 points but pushing:

- tuning_low: 320 to 367 MHz at 0.35 V, worst at tt and 85 C (83 MHz of margin).
- tuning_high: 691 to 734 MHz at 0.85 V, worst at fs and 85 C (71 MHz).
- kvco: 676 to 849 MHz/V, worst at ff and -40 C (51 MHz/V under 900).
- supply_current: 1.155 to 1.342 mA, worst at ss and 85 C (0.158 mA).
- iq_error_corners: -0.32 to -0.17 degrees.
- pushing: +1.10 to +5.10 %/V, past 5 %/V at one slope of the 30, fs and 85 C from 1.1 to 1.2 V. The core alone pushes +2.8 %/V there and the control pair's current +0.8 %/V, and the converters' input capacitance adds about 1.8 %/V (review finding W4). The row stands in ``signoff/pending`` with its figure.

The band check settled in one or two runs at every point, on codes 2 (ff, 85 C) to 10 (ss). At 0.6 V the chosen code gives 524.6 to 540.1 MHz, and the 528 MHz runs lie within 0.02 % of 528 MHz. The largest drift of a window is 0.18 % (sf, -40 C). The first sign-off of the cell ran the whole 11-point curve with 8 ns starts and 14 ns windows. Against its table at the 15 points the search moves the ends of the range by at most 0.1 MHz, Kvco by at most 0.8 MHz/V (the older table was rounded to 1 MHz/V), the 528 MHz ``vctrl`` by 0.5 mV and the current by 0.5 uA, and pushing by up to 0.09 %/V (+5.13 %/V then at its worst point).

.. figure:: img/tuning_curves.png


   Tuning curves of the 15 points with their chosen codes; the dotted lines are the 450 and 620 MHz ends of the range, the dashed line 528 MHz. Only the grid points that the search ran are drawn, four to six of the 11 at each point. Made by ``python -m badringsizer tune --plot doc/img/tuning_curves.png`` from the run above.

RC check
~~~~~~~~

The plan keeps ``ring_vco`` at capacitance only and checks the difference once. ``make rc-check`` (``python -m badringsizer rccheck``) writes ``build/rc_check/ring_vco_rc.toml``, the sign-off's library and tune testbench with ``parasitics = "rc"`` for ``ring_vco``, runs ``signoff sim`` of the tune testbench at tt, 27 C on it, and compares each figure with the sign-off run. It writes the table below (``doc/rc_check.rst``) and ends with 1 when a tuning row keeps less than twice the difference as margin at its worst sign-off point. The RC extraction of the whole cell has 2928 wire resistors.

.. include:: rc_check.rst

The run above is ``make rc-check`` on the landing of the whole cell, against the first sign-off run of the cell (11-point curve, 8 ns starts), at the sign-off's code 7; it was not repeated with the shorter runs. Wire resistance lowers the frequency by 3.4 % at 0.6 V and Kvco by 42 and 53 MHz/V, and moves the lag by -0.33 degrees. tuning_low and tuning_high keep more than twice the difference as margin. kvco does not: its worst sign-off point, 848.6 MHz/V at ff and -40 C on this landing's run (848.3 MHz/V at sf and -40 C on the first), lies 51.4 MHz/V under 900, against twice 52.9 MHz/V. Resistance lowers Kvco, away from that limit, but the plan asks for twice the difference as margin, so the check ends with 1 and the miss stands as review finding W7.

The sign-off holds the same margins at all 15 points with three binding project rows whose limits move in by twice these differences: tuning_low_rc (at most 433.0 MHz), tuning_high_rc (at least 681.2 MHz) and kvco_rc (405.9 to 794.1 MHz/V). The first two are met. kvco_rc misses at 11 of 30 slopes, all at -40 C but one of 794.2 MHz/V at ff and 27 C, and stands in ``signoff/pending`` with its figure. ``tests/test_rccheck.py`` holds the three limits to the differences in ``doc/rc_check.rst``.

The sizer against the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m badringsizer tune --predict`` runs the extracted core at two ``itail`` values at each point (the core's tuning law), and with the hand model of the V-to-I converter and the drawn DAC ratio it predicts, for the whole cell, the code, the frequency at 0.6 V, both ends of the range, Kvco and the supply current at 528 MHz. The supply current is the core's from its mirror ratios at the ``itail`` of 528 MHz, four converters and four dummy tails from the converter's sizing, and the reference branch. ``python -m badringsizer tune`` compares them with the last sign-off run at tt, ss, ff, sf and fs, 27 C:

.. list-table:: Predicted against the tune testbench (predicted / testbench, error), at the code the testbench chose
   :header-rows: 1

   * - point
     - f at 0.6 V (MHz)
     - f at 0.35 V (MHz)
     - f at 0.85 V (MHz)
     - Kvco (MHz/V)
     - current (mA)
   * - tt 27 C
     - 521.7 / 534.2 (-2.3 %)
     - 354.4 / 347.4 (+2.0 %)
     - 688.0 / 720.4 (-4.5 %)
     - 678 / 775 (-12.5 %); 678 / 776 (-12.7 %)
     - 1.226 / 1.245 (-1.5 %)
   * - ss 27 C
     - 504.4 / 524.6 (-3.8 %)
     - 342.7 / 350.2 (-2.2 %)
     - 669.6 / 707.7 (-5.4 %)
     - 669 / 749 (-10.7 %); 668 / 750 (-11.0 %)
     - 1.298 / 1.295 (+0.2 %)
   * - ff 27 C
     - 528.4 / 534.6 (-1.2 %)
     - 359.2 / 341.2 (+5.3 %)
     - 694.1 / 721.9 (-3.8 %)
     - 677 / 794 (-14.7 %); 677 / 787 (-13.9 %)
     - 1.141 / 1.187 (-3.8 %)
   * - sf 27 C
     - 512.4 / 530.1 (-3.3 %)
     - 344.0 / 342.5 (+0.5 %)
     - 681.7 / 718.0 (-5.1 %)
     - 687 / 783 (-12.2 %); 688 / 783 (-12.1 %)
     - 1.210 / 1.223 (-1.1 %)
   * - fs 27 C
     - 533.5 / 538.7 (-1.0 %)
     - 366.3 / 353.4 (+3.6 %)
     - 698.5 / 724.6 (-3.6 %)
     - 675 / 767 (-12.1 %); 673 / 769 (-12.5 %)
     - 1.235 / 1.267 (-2.5 %)

No figure misses by more than 15 % (``python -m badringsizer tune`` prints 0 of 35 rows beyond 15 %, with both Kvco values and f_start_mhz). The table comes from the first sign-off of the cell; on this landing's run the comparison moves by at most 0.1 MHz and 1 MHz/V and still prints 0 of 35. The hand model reads Kvco 7 to 15 % low everywhere, the most at ff (-14.7 %): the predicted curve is flatter at the top of the window, where the converter's hand model runs short of the extracted pair's current (finding C3 of the control cells has the same sign at the bottom). The frequencies lie within 6 % once moved to the chosen code, and the current within 4 %. The tune testbench also prints f_start_mhz, the frequency at 0.6 V at the predicted code itself, which needs no move: the prediction reads 1.0 to 4.0 % low (ss 27 C: 525.5 MHz predicted, 547.6 MHz on the testbench).

Testbench ``iq``
~~~~~~~~~~~~~~~~

The testbench is a command, ``python3 -m badringsizer.iqbench``, which signoff runs once for each of 40 mismatch samples at tt, 27 C. Each sample's header holds the kit's mismatch sections and the sample's own seed. The command runs the tune testbench's deck at the typical point stored in ``design/ring_vco.json``: code 7, ``vctrl`` = 0.592 V and a slope of 776.2 MHz/V there. ``python -m badringsizer tune --store`` took them from the tune testbench at tt, 27 C of a sign-off run, and ``size`` keeps the entry when it writes the file again. One run of 17 ns (the tune runs' 7 ns start and a 10 ns window, five periods) gives the frequency and the lag. Mismatch moves the frequency of a sample by a few percent (review finding B6), so a sample that runs more than 2 % off 528 MHz is run again with ``vctrl`` moved along the stored slope, at most twice. Its lag is printed only once it runs within 2 %, so a sample that cannot be brought there fails the row as not measured.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
   * - iq_error_deg
     - iq_error (locked)
     - mean - 3 sigma and mean + 3 sigma of the 40 samples within 2 degrees
   * - f_mhz
     - iq_frequency (project)
     - every sample's measured run within 2 % of 528 MHz
   * - vctrl_v, trims, drift_pct
     - printed
     - the run's ``vctrl``, the number of retrims and the drift of its window

``tests/test_iq.py`` holds the retrim and the 2 % check (cases just inside and just past 2 % on both sides, a sample that stays off frequency, a ring that does not run) and the reading of the stored point; the lag itself is the tune testbench's measurement, held in ``tests/test_tune.py`` to synthetic edges with a known lag.

The sign-off run of this landing (``signoff run signoff/ring_vco.toml``) gives, as ``python -m badringsizer.iqreport`` prints it:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples measured, retrimmed
     - 40, 21
   * - frequency of the measured runs
     - 518.8 to 538.2 MHz
   * - mean lag error
     - -1.59 degrees
   * - sigma
     - 6.93 degrees
   * - mean - 3 sigma, mean + 3 sigma
     - -22.39, +19.20 degrees
   * - least, greatest sample
     - -15.78, +15.02 degrees

The iq_error row misses by a factor of ten and stands in ``signoff/pending``. ``python -m badringsizer.iqreport --probe N`` runs sample N again with the ring nodes of cells 1 and 3 written, and splits its lag into the ring's part (cell 3 behind cell 1, less 90 degrees) and the converters' part (the rest).

Over the 15 samples of the table below the ring's part has a sigma of 0.80 degrees and the converters' 6.7 degrees. The ring alone would therefore reach about 2.4 degrees at 3 sigma, past the row even with ideal converters and over the 1.1 degrees that the plan gave the cells.

.. list-table:: Lag error of 15 samples split by ``python -m badringsizer.iqreport --probe 1 2 ... 14 25`` (degrees)
   :header-rows: 1

   * - sample
     - whole path
     - ring, cell 1 to cell 3
     - converters
   * - 1
     - +0.62
     - +0.46
     - +0.16
   * - 2
     - -8.62
     - -0.78
     - -7.84
   * - 3
     - -15.78
     - -0.20
     - -15.59
   * - 4
     - -1.41
     - -1.12
     - -0.29
   * - 5
     - -2.47
     - +0.96
     - -3.43
   * - 6
     - -0.40
     - +0.72
     - -1.12
   * - 7
     - -1.30
     - -1.11
     - -0.19
   * - 8
     - +2.76
     - -0.55
     - +3.31
   * - 9
     - -1.42
     - -0.12
     - -1.29
   * - 10
     - -1.17
     - +0.73
     - -1.90
   * - 11
     - -1.20
     - -0.32
     - -0.88
   * - 12
     - -4.43
     - +1.00
     - -5.43
   * - 13
     - -0.24
     - +0.44
     - -0.69
   * - 14
     - -5.69
     - +0.18
     - -5.87
   * - 25
     - +15.02
     - -1.42
     - +16.43

The converters carry most of the spread. Their delay is about 990 ps, and under mismatch it moves with a sigma of 32 to 36 ps (``tools/converter_mismatch.py``, *CML-to-CMOS converter*, section Delay mismatch). Review finding Q1 holds the miss and the converter studied in its place.

.. figure:: img/iq_lags.png

   The lag errors of the 40 samples; the dotted lines are the limits of 2 degrees, the dashed lines mean - 3 sigma and mean + 3 sigma. Made by ``python -m badringsizer.iqreport --histogram doc/img/iq_lags.png`` from the run above.

Testbench ``startup``
~~~~~~~~~~~~~~~~~~~~~

The testbench is a command, ``python3 -m badringsizer.startupbench``, that runs ``benches/startup.sp`` at each of the 15 points. ``vdd`` and the 20 uA into ``ibias`` ramp together from 0 V in 2 ns, so the operating point at time 0 is all zero and the transient starts without ``uic``. The band pins follow ``vdd``, ``vctrl`` is held at the typical point of ``design/ring_vco.json`` (code 7, 0.592 V) and each output carries 20 fF. The ring gets the kick of every testbench (50 uA for 0.3 ns into ``o1p``) at 180 ns, after the latest loop has settled, and the record is 200 ns at a 20 ps step.

t_startup_ns runs from the start of the ramp to the moment after which the envelope of ``ip - in`` stays at or above 90 % of the settled swing. The envelope is the peak of each half-cycle, linear between peaks, and the settled swing is the mean peak over the last five periods. A half-cycle longer than one settled period counts as no oscillation, so an output held at a rail or toggling at less than half the settled frequency is not counted as swing. Where the peaks or the period still move by more than 2 % over the last five periods, or the record holds fewer than five periods, no t_startup_ns is printed and the row fails as not measured. The testbench also prints the settled swing, the frequency and, for each loop, when its error (``lrep - vsref``, ``rep - vsref``) stays inside 5 mV before the kick. ``tests/test_startup.py`` holds the measurement to synthetic envelopes with a known 90 % time, and fails one that never settles, a record too short and a garbled waveform.

The table is ``python -m badringsizer.datasheet --bench startup`` on the sign-off run of this landing:

.. list-table:: Startup bench at 15 points
   :header-rows: 1

   * - point
     - start to 90 % of the swing at ip, in (ns)
     - swing loop inside 5 mV (ns)
     - current loop inside 5 mV (ns)
     - settled swing (V)
     - f at the typical code and vctrl (MHz)
   * - tt -40 C
     - 133.0
     - 142.7
     - 144.9
     - 1.209
     - 525.6
   * - tt 27 C
     - 122.5
     - 154.1
     - 139.5
     - 1.206
     - 529.4
   * - tt 85 C
     - 114.1
     - 162.1
     - 142.4
     - 1.205
     - 536.2
   * - ss -40 C
     - 145.7
     - 155.3
     - 159.7
     - 1.212
     - 457.0
   * - ss 27 C
     - 138.9
     - 147.0
     - 152.5
     - 1.209
     - 457.1
   * - ss 85 C
     - 133.8
     - 175.5
     - 160.4
     - 1.207
     - 458.3
   * - ff -40 C
     - 112.5
     - 118.9
     - 123.8
     - 1.207
     - 622.6
   * - ff 27 C
     - 105.0
     - 141.5
     - 123.6
     - 1.205
     - 630.9
   * - ff 85 C
     - 85.9
     - 147.9
     - 122.7
     - 1.204
     - 649.4
   * - sf -40 C
     - 130.6
     - 140.2
     - 142.8
     - 1.215
     - 522.4
   * - sf 27 C
     - 120.7
     - 154.0
     - 134.3
     - 1.212
     - 525.1
   * - sf 85 C
     - 112.9
     - 161.2
     - 139.4
     - 1.209
     - 528.4
   * - fs -40 C
     - 133.1
     - 141.3
     - 146.2
     - 1.206
     - 529.5
   * - fs 27 C
     - 125.2
     - 135.2
     - 142.8
     - 1.205
     - 534.0
   * - fs 85 C
     - 108.5
     - 162.1
     - 142.7
     - 1.204
     - 545.3

The stretch row (50 ns) is missed at every point, by 36 to 96 ns. Both loops start from the ramp at every point, with no state in which the bias sticks, but they need 119 to 175 ns to get inside 5 mV, against the 25 to 35 ns of review finding R14 and the 62 to 91 ns of the core alone with an ideal tail reference (section Start-up from a supply ramp). In the whole cell the tail reference itself comes up through the V-to-I converter and the DAC mirror, whose gate is slow (review finding W3). The ring starts by itself well before the bias settles, because the extracted layout is not symmetric, and first runs far below its final frequency. The converters give full swing as soon as the ring toggles them, so the figure marks the moment at which the ring runs above half its final frequency. At ss and -40 C, ``o1p - o1n`` swings about 1.1 V from 98 ns and falls to about 0.2 V at 147 ns, when the swing loop takes hold. Review finding Q6 holds the miss.

The plan's 60 ns record holds no settled swing at any point: at 60 ns no point has a running I output, and neither loop is inside 5 mV. Runs without a kick, cut at 5 ns steps, give the figure within 0.5 ns of its final value from records of 125 ns (ff, 27 C) to 170 ns (ss, -40 C), so the record is 200 ns with the kick at 180 ns. At tt, 27 C a 5 ps step gives 122.505 ns against 122.499 ns at 20 ps, and the loop times agree within 0.03 ns.

.. figure:: img/startup_ss_m40.png

   Both loop errors, the ring at cell 1, and ``ip - in`` with ``vdd`` from the supply ramp at ss and -40 C, code 7, 0.6 V. Made by ``python3 -m badringsizer.startupbench --corner ss --temp -40 --code 7 --vctrl 0.6 --header HEADER --netlist NETLIST --dir DIR --png doc/img/startup_ss_m40.png`` with the header and netlist of the tune testbench's run at that point.

.. figure:: img/startup_ff_85.png

   The same at ff and 85 C. Made by the same command with ``--corner ff --temp 85 --png doc/img/startup_ff_85.png``.

Faults
~~~~~~

Each fault of the architecture is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. The sign-off applies it to a copy of the project, runs ``make all`` there, which rebuilds the netlists and layouts that the patch touches, and simulates the fault's row alone at all of its points. A fault counts only when that row passes on the clean design and fails on the copy. ``tests/test_faults.py`` checks that the configuration lists the four faults, that each patch says what it is, and that each applies cleanly to a fresh clone (``patch --dry-run -p1``). Each patched copy passes drc and lvs (``signoff run signoff/ring_vco.toml --only drc,lvs,pex`` in a clone with the patch applied).

.. list-table::
   :header-rows: 1

   * - fault
     - the patch
     - must fail
     - result
   * - tail_w_halved_tuning
     - halves the ring tails (``M6``, 50.8 to 25.4 um), the half replica's tail ``MR6`` and the load replica's sink ``MSI``, in ``design/ring_vco.json`` and both schematics
     - tuning_high, by value
     - caught: 488.8 MHz at ss and 27 C, 12 of 15 points under 620 MHz
   * - tail_w_halved_current
     - the same patch
     - supply_current, as not measured where 528 MHz is out of reach
     - caught: no current at 3 of 15 points (ss at -40 C first), where the curve at code 15 ends under 528 MHz
   * - replica_feedback_open
     - takes the gate of ``MNOB``, OTA A's sense input, off the load replica's drain ``lrep`` and ties it to ``vss``, in the layout's wiring table and the schematic
     - pushing
     - cannot count: pushing misses on the clean design (W4). With the fault the ring runs near 1.12 GHz whatever ``vctrl`` and the code, and pushing is not measured at any point (Q4)
   * - quad_cap_doubled
     - adds a second MIM of the load size from ``o3p`` to ``vss`` in ``ring_vco``, so cell 3 carries twice its load on one side
     - iq_error, by the shift of the mean
     - cannot count: iq_error misses on the clean design (Q1). With the fault the mean lag moves from -1.6 to +2.4 degrees over the same 40 samples (Q5)

At tt and 27 C without mismatch the tail patch reaches 528 MHz at code 15 and 0.778 V (1.307 mA), so supply_current catches it only at the points where the curve ends under 528 MHz (Q3). The results come from ``.ci/run`` on a fresh clone of this landing (``signoff run signoff/ring_vco.toml``, 1990 s on eight cores). An earlier run with the faults found a flaw of the tune testbench: the halved tails ran near 281 MHz at the predicted code, where the 10 ns window held too few periods, and the testbench ended with an error at 10 of 15 points, which is no catch. A band run that shows too few periods is now repeated with a 20 ns window, which measures down to 150 MHz (``tests/test_tune.py``). In the run above that happened at 20 points of the two tail faults.

Testbench budget
~~~~~~~~~~~~~~~~

The core-minutes are ``python -m badringsizer.budget`` on the sign-off run of ``.ci/run`` above (eight cores): the span of each run folder, which counts the time a run waited for a core. A fault runs its row on two of the eight cores, side by side with the other three, so its figure is wall time.

.. list-table::
   :header-rows: 1

   * - testbench
     - cell
     - points
     - simulated per point
     - core-minutes
   * - tune
     - ``ring_vco``, capacitance only
     - 15
     - about 176 ns (up to 331), at about 0.7 s/ns
     - 34.9
   * - iq
     - ``ring_vco``, capacitance only
     - 40 samples
     - 17 ns, 34 ns for the 21 retrimmed
     - 12.8
   * - startup
     - ``ring_vco``, capacitance only
     - 15
     - 200 ns at about 0.5 s/ns
     - 22.9
   * - core
     - ``ring_core``, wire resistance
     - 15
     - 94 ns, in three sessions
     - 39.1
   * - pnoise
     - ``ring_core_c``, capacitance only
     - 3
     - 600 ns
     - 21.0
   * - control, converter, crossing
     - their cells
     - 15 and 40 samples
     - dc, 16 ns and dc
     - 2.5
   * - fault tail_w_halved_tuning, tail_w_halved_current
     - patched ``ring_vco``
     - 15 each
     - the tune testbench
     - 15.3 minutes of wall time each, all 15 points
   * - fault replica_feedback_open
     - patched ``ring_vco``
     - 15
     - the tune testbench, without its 528 MHz runs
     - 6.9 minutes of wall time, all 15 points
   * - fault quad_cap_doubled
     - patched ``ring_vco``
     - 40 samples
     - the iq testbench, 31 of the 40 samples retrimmed
     - 7.9 minutes of wall time, all 40 samples

The specification check took 1069 s and the faults 920 s, so the configuration with its faults needs 33 minutes on eight cores, over the 30 minutes asked of it. The faults wait on their slowest run, a tail fault on two cores. The plan's budget of 9 core-minutes for the startup testbench assumed a 60 ns record; it takes 22.9. The whole ``.ci/run`` took 2284 s.

Datasheet
~~~~~~~~~

The locked specification against the sign-off run of this landing, row by row, as ``python -m badringsizer.datasheet --spec`` prints it (worst value, where it occurs and its margin over the 15 points, the 40 samples or the cell). The status of phase_noise differs from the command's "met (stretch)", which judges only the figure, and the figure covers the delay cells alone.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - margin
     - status
   * - tuning_low
     - at most 450 MHz
     - 367.3
     - tt temp=85
     - +82.7
     - met
   * - tuning_high
     - at least 620 MHz
     - 691.3
     - fs temp=85
     - +71.3
     - met
   * - supply_current
     - at most 1.5 mA
     - 1.342
     - ss temp=85
     - +0.158
     - met
   * - pushing
     - -5 to 5 %/V
     - 5.096
     - fs temp=85
     - -0.0958
     - missed
   * - kvco
     - 300 to 900 MHz/V
     - 848.6
     - ff temp=-40
     - +51.4
     - met
   * - iq_error
     - -2 to 2 deg
     - -22.39
     - tt, 3sigma of 40 samples
     - -20.4
     - missed
   * - iq_error_corners
     - -2 to 2 deg
     - -0.3246
     - sf temp=-40
     - +1.68
     - met
   * - area
     - at most 10000 um2
     - 1.214e+04
     - the bounding box of ring_vco
     - -2.14e+03
     - missed
   * - phase_noise
     - at most -90 dBc/Hz
     - -91.05
     - ff
     - +1.05
     - met for the delay cells' white noise alone, fails with the bias network's noise (stretch)
   * - startup
     - at most 50 ns
     - 145.7
     - ss temp=-40
     - -95.7
     - missed (stretch)

The rows that miss stand in ``signoff/pending`` with their figures: pushing (W4), iq_error (Q1) and area (W5). The stretch rows print their figures and gate nothing. The phase_noise row is met for the delay cells' white noise alone and fails with the bias network's noise (section Testbench ``pnoise``, finding B4). The startup row misses (Q6).

