Design review findings
======================

The plan in *badringsizer architecture* went through one design review before any design work, and *Design review of the plan* gives each finding with its failing case and the fix taken into the plan. A second round reviewed the two-loop replica bias (findings R13 to R17 of that document). This page keeps our own record of those findings, of the findings of our own runs, and of a review of the bias as drawn. For each we note where the fix stands in the circuit and which test or sign-off run covers it.

So far we have the whole ``ring_vco`` cell and its parts: the delay cell, the two-loop ring core, the CML-to-CMOS converter with its dummy, the V-to-I converter and the band DAC (schematic, layout, and signoff's drc, lvs and pex). We also have the sizer's hand sizing, the ``core``, ``crossing``, ``pnoise``, ``converter``, ``control``, ``tune``, ``iq`` and ``startup`` testbenches, and the four faults of the ring VCO. The charge pump and the closed loop are not built. A finding that rests on one of those is marked "not yet covered", and its rows stand in ``signoff/pending`` under ``unbuilt:``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The frequency at a fixed ``vctrl`` scales as 1 / (R^2 C), because both the swing and the tail current come through rppd. From ss at 85 C to ff at -40 C that is a spread of 1.91, more than the 1.71 span of three 8 % bits, so no code centres the curve at ss and 85 C.
     - serious
     - A four-bit multiplying DAC, the cell ``band_dac``, scales the whole reference current of ``vi_converter``, so frequency and Kvco move together. Its 16 codes form an equal-ratio series of 5.76 % steps, span 2.317.
     - The project rows control_step and control_span of the ``control`` testbench on the extracted pair at 15 points (largest step 5.794 %, smallest span 2.309). The locked rows tuning_low, tuning_high and kvco on the tune testbench of the extracted ``ring_vco`` at 15 points: 320 to 367 MHz at 0.35 V, 691 to 734 MHz at 0.85 V, Kvco 676 to 848 MHz/V, with codes 2 to 10.
   * - R2
     - At ss and -40 C the converter falls from about 0.42 V to 0.33 V of Vgs between 0.6 V and 0.35 V of ``vctrl``, with 8.6 times less current. Under the Kvco ceiling the lower half of the window tunes at most 90 MHz, against the 103 MHz needed, and tuning_low fails.
     - serious
     - The multiplying DAC of R1 keeps the curve shape at every code. The fixed share (6 uA) and the degeneration (28 kohm) are chosen on the core's measured tuning law; at ss and -40 C the drawn pair gives 18.3, 31.2 and 47.9 uA at 0.35, 0.6 and 0.85 V (code 8).
     - The printed rows control_current_035, _060 and _085 on the extracted pair at 15 points; the tune testbench gives 344 MHz at 0.35 V at ss and -40 C, and tuning_low is met at 15 points (worst 367 MHz at tt and 85 C).
   * - R3
     - The I/Q budget left out the converters. Measured at one crossing after them, their offsets add about 4 degrees at 3 sigma, and 5 fF more on the wire that closes the ring gives -0.9 degrees.
     - serious
     - The figure is the lag of the fundamental, taken as the mean of the rising and falling differential crossings, which cancels converter offsets to first order. The budget is split by RSS (cells 1.1 degrees, converters 0.6, wiring 0.2), and converter gates are counted in the load. The four cells are placed two by two in the ring core layout.
     - iq_error_corners on the tune testbench at 15 points (-0.32 to -0.17 degrees, without mismatch), and ``tests/test_tune.py``, which gives the lag of synthetic edges with a known lag and converter offset back. iq_error with 40 samples misses (Q1), and the quad_cap_doubled fault cannot count until it passes (Q5).
   * - R4
     - At about 0.8 s per simulated ns for the whole cell, the planned testbenches need hours of CI on two cores, and a 5 us phase-noise record runs past the 30-minute limit of one run.
     - serious
     - Every testbench has a budget in simulated ns, with one or two transients per point on staircases of about 12 ns plateaus, iq samples started from the stored code and ``vctrl``, phase noise from about 300 cycles of period jitter and closed-loop runs started by .ic. The rate of the extracted core is measured first.
     - ``python -m badringsizer rate`` measures the extracted ring core in seconds per simulated ns on one thread. ``tests/test_budget.py`` holds each deck's transient length to its budget: ``core`` 94 ns, ``crossing`` none (DC), ``pnoise`` 600 ns, about 287 periods of jitter. ``.ci/run`` prints the wall time of each configuration and the core count, which are read at each review. The tune testbench's budget is 331 ns a point (``tunebench.point_ns``, Q2), the iq testbench's 17 ns a sample and each retrim, the startup testbench's 200 ns; the whole cell runs at about 0.7 s per simulated ns with capacitance only. ``python -m badringsizer.budget`` gives the core-minutes of a sign-off run (budget table in *Ring VCO*).
   * - R5
     - Halving only the ring tails leaves the replica, ``vbp`` and the load resistance as they were. The ring runs at half current and half swing with the same delay, so tail_w_halved fails neither tuning_high nor supply_current.
     - serious
     - The fault halves every output device of the tail mirror, ring and replica alike. tuning_high then fails by value, and supply_current fails as not measured because the 528 MHz search (in may_fail) cannot reach its point.
     - The faults tail_w_halved_tuning (caught by tuning_high, 488.8 MHz at ss and 27 C) and tail_w_halved_current (caught by supply_current, not measured at 3 of 15 points). With two loops the patch also halves the load replica's sink (R13).
   * - R6
     - Opening the OTA output leaves ``vbp`` held by the compensation capacitor to ``vdd``. In a transient pushing then passes, and from a fresh operating point the loads turn off and the run is void.
     - serious
     - The fault cuts the wire from the replica output to the OTA sense input and ties that input to ``vss``, so ``vbp`` rails low and pushing fails by value. Moving the compensation capacitor to ground was rejected because it weakens supply rejection.
     - The fault replica_feedback_open, which cannot count while pushing misses on the clean design (W4); with it pushing is not measured (Q4).
   * - R7
     - At 1.1 V, ss and -40 C with the worst-case swing, the common source at the crossing settles near 0.29 V while the tail and its cascode need 0.30 V. The cascode loses its gain where the delay is set, and pushing rises to 10 to 20 %/V.
     - serious
     - The tail is sized at the crossing, with tail and cascode near Vdsat = 0.1 V and 0.1 V to spare at that corner. The hand sizing checks this condition, with the input pair's body effect, and widened the pair to 30 um to meet it.
     - The binding project row crossing_margin on the extracted delay cell at all five corners, -40, 27 and 85 C and 1.1 V (worst 0.106 V at ss and -40 C). ``tests/test_delay_cell.py`` holds the hand check to a hand calculation with cases just below and above its limit. ``python -m badringsizer headroom`` reports Vds - Vdsat of every transistor at the balanced operating point. The transient minimum is not yet covered.
   * - R8
     - The ``ibias`` copy under the swing resistor and the PMOS fold from the V-to-I converter have drains that follow ``vdd``. Uncascoded at L = 0.5 um, each gives 10 to 20 %/V of pushing, and the DAC outputs add the same.
     - serious
     - Every supply-facing current path is cascoded and held to a budget of 0.5 %/V. In the ring core the tail mirror and the ``ibias`` copy are cascoded. In ``vi_converter`` a self-cascode (``MVC``, gate on ``vctrl``) holds the converter's drain, and in ``band_dac`` a regulated cascode (``MO`` with the booster ``MBO``) holds the branches' drains.
     - The project row control_supply: missed at all 15 points, +0.50 to +1.14 %/V, worst at ss and -40 C (listed in ``signoff/pending``; finding C1). The reference alone moves +0.43 to +0.70 %/V. The locked pushing row on the whole cell: +1.16 to +5.13 %/V, missed at one slope, fs and 85 C (finding W4).
   * - R9
     - The 20 fF pin alone takes 12.7 uA at 528 MHz, and a two-inverter taper switches about 50 fF, so each converter needs about 40 uA rather than 25.
     - minor
     - Four converters at 40 uA on cells 1 and 3, and dummy input stages at 10 uA on cells 2 and 4. The drawn converter takes 36.6 to 45.0 uA over the 15 points, and its dummy about 21 uA, because it keeps the stage that sets the input's Miller load.
     - The stretch row converter_current of the ``converter`` testbench (over 40 uA at 8 of 15 points), and the locked supply_current on the whole cell: 1.155 to 1.342 mA, worst at ss and 85 C.
   * - R10
     - A symmetric netlist ramped with its supply stays balanced, and growth from a rounding-level seed takes about 57 ns, past the 50 ns of the startup row.
     - minor
     - Every VCO testbench gives the ring the same short current pulse into one node of cell 1. trnoise cannot serve, because it does not repeat under sign-off.
     - The ``core`` testbench applies the kick and prints the start time. The startup testbench gives the whole cell's start from a supply ramp, 86 to 146 ns at 15 points (Q6).
   * - R11
     - The charge-pump configuration has no VCO, PFD or divider, so a glitch measured "with the loop in lock" cannot be set up.
     - minor
     - The glitch is measured on a first-cut loop filter precharged to the typical lock voltage, with equal minimum-width up and down pulses at 33 MHz.
     - Not yet covered. Planned: the glitch row.
   * - R12
     - Mismatch samples run only at tt and 27 C, so the I/Q row says nothing of the other 14 points.
     - minor
     - The binding row iq_error_corners takes the same lag without mismatch at all 15 points from the tune testbench.
     - iq_error_corners at 15 points: -0.32 to -0.17 degrees.
   * - R13
     - With two loops, halving the ring tails and the half replica's tail is absorbed: OTA B raises ``vtn`` until the narrower tails carry the same current.
     - serious
     - The faults tail_w_halved_tuning and tail_w_halved_current also halve the load replica's sink ``MSI``, which sets every tail current.
     - ``python -m badringsizer tailfault --itail 37.87e-6 43.67e-6`` on the extracted core: tails alone 526.7 against 528.1 MHz at tt and 27 C (absorbed), tails and sink 284.3 MHz; at ss and 85 C 524.7 and 291.0 against 526.1 MHz. The fault entries tail_w_halved_tuning and tail_w_halved_current catch their rows on the whole cell (Faults in *Ring VCO*).
   * - R14
     - At the supply step both biases start off; OTA A must slew its compensation node, and loop B cannot settle before the half replica's load conducts, so a short record ends before the swing settles.
     - serious for the startup testbench
     - A start-up circuit releases ``vcp`` once ``vnb`` conducts, and presets pull ``va`` and ``vtn`` up from 0 V. The startup record is 60 ns with the kick after the bias.
     - ``python -m badringsizer ramp`` on the extracted core: both loops inside 5 mV by 91 ns at ss and -40 C and by 65 ns at ff and 85 C, the ring starting by itself before that. The bias starts, but too slowly for the 50 ns startup row; not yet solved. The startup testbench on the whole cell: both loops inside 5 mV by 119 to 175 ns (Q6).
   * - R15
     - A tune point cannot fit in 80 ns, because every plateau needs both loops' settling plus its measuring window.
     - serious
     - Plateaus from the measured settling plus the window, one 528 MHz plateau for current, lag and the 1.2 V pushing point, the band check from the sizer's code.
     - The settling figures of the ``core`` testbench (6 to 11 ns for a 50 mV supply step) are the input. The tune testbench starts every figure from its own operating point instead (W3). Larger steps slew longer (B5).
   * - R16
     - The VCO and CI budgets do not close with RC extraction of the whole cell.
     - serious
     - Wire resistance on the ring core only; the whole cell keeps capacitance; the whole cell's rate is measured before its testbenches.
     - ``parasitics = "rc"`` for ``ring_core`` in ``signoff/ring_vco.toml``; 20 ps against 5 ps and RC against capacitance only in *Ring core*, section Wire resistance (0.06 % and 2.3 % in frequency). The noise testbench runs the capacitance-only copy ``ring_core_c``. The whole cell's rate is not yet measured.
   * - R17
     - The supply-current margin is 2 %, not 10 %.
     - minor
     - The budget is rebuilt from measured currents and held to 1.35 mA at the worst point.
     - The stretch row core_current prints the core at 15 points, over the plan's 0.97 mA for the core with the load replica and OTA B. The whole cell draws 1.155 to 1.342 mA on the tune testbench, 10.5 % under the 1.5 mA row at its worst point (B1).

Findings of the first runs
--------------------------

These came from our own runs of the ring core and its layout, described in *Ring core*, section Findings of the first runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - With triode loads and 0.4 V of replica swing, a cell's gain at the crossing stays near 3, so the ring swings about half of the replica swing at every input-pair width tried (10 to 80 um).
     - minor
     - None yet. The delay still follows the replica's load resistance, so the tuning law holds. A cross-coupled pair reached 0.32 V at 40 % more current and was not taken.
     - The stretch rows core_swing and core_swing_ratio of the ``core`` testbench.
   * - F2
     - With an ideal ``itail`` the extracted core pushes +5.6 and +4.9 %/V at tt (``python -m badringsizer pushing``), because the tail stack passes part of the common-source movement at the crossing to the tail current and the input pair's gate capacitance moves with the common mode.
     - serious
     - The two-loop bias with regulated cascodes and OTA A on a second stage. What remains is the input pair's body effect, +1.3 to +3.4 %/V (``python -m badringsizer pushing --without-body-effect``). An isolated p-well passes DRC and LVS but its junction is lost in extraction, so it was not used.
     - The binding project row core_pushing at 15 points on the extracted core: -0.30 to +3.11 %/V, missed at 10 of 30 slopes at hot corners, listed in ``signoff/pending``. ``tests/test_corebench.py`` holds the arithmetic.
   * - F3
     - The first hand sizing left out the input pair's body effect. It claimed 0.13 V of headroom at 1.1 V, ss and -40 C, where the crossing testbench on the same cell gave 0.068 V (``signoff sim signoff/ring_vco.toml crossing --corner ss --at vdd=1.1 --at temp=-40 --schematic``, 15 um pair).
     - serious
     - The hand model carries a fitted body-effect shift, and the pair grew from 15 um to 30 um. The extracted cell now keeps 0.106 V.
     - The crossing_margin row, and ``tests/test_headroom.py``, which holds the hand model's common source to a simulated operating point within 40 mV.
   * - F4
     - At 1.1 V and the hot or cold extreme corners some bias devices of the two-loop core leave saturation at the balanced operating point: the long sinks at 85 C by up to 0.12 V (matched pairs, so the ratio holds), the ``vcn`` branch's ``MXI`` by 0.19 V at ff and 85 C, which lowers ``vcn`` until the ring tails lose 0.02 V, and the OTAs' cascodes, mirrors and output stage by up to 0.09 V.
     - minor
     - None yet. Each exception is listed with its Vds - Vdsat in *Ring core*, section Headroom at 1.1 V. Tried and not kept: a lower ``vcb`` and a wider ``MXC`` (the current loop's overshoot rose), ``MXC`` on the ``itail`` booster (overshoot up to 44 %).
     - ``python -m badringsizer headroom --corner ff --temp 85`` shows it; the crossing_margin row holds the ring's tail stack (0.106 V at ss and -40 C). No row judges the bias devices.
   * - F5
     - ``signoff`` runs no antenna rules, and ``vbp`` alone carries about 50 fF of wire to ten gates.
     - minor
     - ``make antenna`` runs the kit's antenna deck on every layout and fails on any violation or unreadable report. Both cells have none.
     - ``make antenna`` in CI, and ``tests/test_antenna.py`` with a planted violation just over and a wire just under the ratio of 200.

Cases from the second review
----------------------------

A second review of the plan and the specification found the five cases below by reading. Each one holds for the plan as written. None of the blocks they concern is built yet, so none could be simulated. Each rule is entered in the description of its open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At power-up ``vctrl`` is 0 V, the match loop drives the replica midpoint to 0 V, the replica's down cell then sinks nothing, and the shared up gate turns the up cells off. The loop may never start, and no row sees it because the match row covers 0.35 to 0.85 V and the loop runs start at lock.
     - serious
     - A start-up device keeps the up sources on below about 0.3 V and is off inside the window. One closed-loop run starts from ``vctrl`` = 0 V.
     - Not yet covered (charge pump and closed loop not built).
   * - S2
     - The calibration FSM compares frequencies at ``vctrl`` = 0.6 V, but nothing holds ``vctrl`` there. From 0.35 V it picks a code about four steps too high and puts both lock points below the window.
     - serious
     - A calibration input of the charge pump turns its currents off and connects ``vctrl`` to a 0.6 V reference inside the cell until the code is set.
     - Not yet covered (charge pump and calibration FSM not built).
   * - S3
     - A ripple run started at lock through .ic passes ripple_lock with a dead charge pump: the filter holds ``vctrl``, and a slip needs 13.2 MHz of error over the last 40 reference cycles.
     - serious
     - The ripple run starts with ``vctrl`` 0.1 V away from lock, early enough for a working loop to recover before the last 40 cycles.
     - Not yet covered (closed loop not built).
   * - S4
     - step.f_error_mhz has only a maximum of 1 MHz, so a loop that stays at 495 MHz prints -33 and passes.
     - serious
     - The figure is the absolute value of the mean error from 528 MHz, and its measurement is tested with errors just past 1 MHz on both sides.
     - Not yet covered (closed loop not built).
   * - S5
     - A binary-weighted four-bit DAC cannot give both steps of at most 6 % and a span of 2.4, which is 1.06 to the 15th power. Stretched to 2.4 its lowest step is 9.3 %, 24 MHz from 535 MHz.
     - serious
     - ``band_dac`` decodes the four bits to 15 branches: branch k conducts for every code from k on, through a network of PMOS switches, and adds 5.76 % of the current below it. The sizer trims each branch on the testbench, so the steps at tt and 27 C lie between 5.756 and 5.763 %. The span is 2.317, so the plan's 2.4 is not reached; the specification's 2.3 is.
     - control_step and control_span at 15 points (5.761 to 5.794 %, 2.309 to 2.317), control_step_mismatch (5.957 % at 3 sigma of 40 samples), and ``tests/test_control.py``, which holds each network to band >= k for all 16 codes and the step and span arithmetic to cases just past 6 % and just under 2.3.

Review of the bias as drawn
---------------------------

One reviewer with no part in the design read the locked specification, the plan, and a note that replaces the plan's list under Replica bias with the bias as drawn, and checked it. The review rests on hand calculations and short ngspice runs. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The core's 1.05 mA with the V-to-I converter and DAC (80 uA), four converters, four dummy inputs and ``ibias`` comes to 1.38 to 1.41 mA at tt and about 1.6 mA at ss and 85 C, over the 1.5 mA row.
     - serious
     - The estimate held the converters' tails at 10 uA; drawn, they carried 40 uA (finding W1). With that fixed the whole cell meets the row, so the candidates (the cascode-bias branch at a quarter of ``itail``, less current in ``MPD``) were not needed.
     - supply_current on the tune testbench at 15 points: 1.155 to 1.342 mA, worst at ss and 85 C.
   * - B2
     - Away from the 528 MHz current the load replica's gain changes: at 0.6 times ``itail`` both loops lose margin at -40 C.
     - serious
     - Not fixed yet. The compensation must be set for the highest load-replica gain without making the loops too slow at 1.5 times.
     - ``python -m badringsizer loopgain``: at 0.6 times 42.7 and 39.2 degrees (swing, current loop) at ss and -40 C; at the 528 MHz current the current loop keeps under 60 degrees at 8 of 30 points. The command ends with 1 while a margin is under 60 degrees.
   * - B3
     - A preset that lets go "a little below" the 528 MHz point keeps its follower on at the bottom of the window, clamping ``va``.
     - serious
     - Fixed: the detectors are a half of ``MNPD`` and a twelfth of a ring tail against 1.25 uA, so they hold the followers off down to a twentieth of the 528 MHz current. The first cut sourced 9.9 uA at 0.3 times ``itail``.
     - ``python -m badringsizer presets`` (largest follower current 0.01 nA over 0.3 to 1.6 times ``itail`` at 15 points and 1.1 and 1.3 V) and ``tests/test_presets.py``.
   * - B4
     - Flicker noise of the load replicas ``MLR`` and ``MR3``, copied onto every ring cell by both loops, alone fails the stretch row phase_noise at 1 MHz.
     - serious
     - Not fixed yet.
     - Not covered, since ``pnoise`` injects only delay-cell white noise.
   * - B5
     - A step of ``vctrl`` across the window moves ``va`` by 0.14 to 0.22 V, which OTA A slews at about 6 mV/ns, 24 to 38 ns, against plateaus sized from the 6 to 11 ns small-signal settling.
     - serious
     - The tune testbench starts each figure from its own operating point, so it has no plateau to size (finding W3). The slew stays for the closed loop.
     - tune_settled on the tune testbench (largest drift of a window 0.18 %). The closed loop is not yet covered.
   * - B6
     - The load replica's mismatch (3 % sigma of current at tt) moves the iq samples' frequency by more than the 2 % check.
     - minor
     - The iq testbench moves ``vctrl`` along the stored slope for a sample more than 2 % off, at most twice.
     - The project row iq_frequency: 21 of 40 samples retrimmed, all within 518.8 to 538.2 MHz.
   * - B7
     - The core's pushing already exceeds its 2 %/V budget at hot corners, and the V-to-I fold and DAC add theirs.
     - minor
     - The remainder is the input pairs' body effect. Measured on the whole cell, the converters add about 1.8 %/V more (finding W4).
     - core_pushing and the locked pushing row (+5.13 %/V at fs and 85 C), both listed in ``signoff/pending``.
   * - B8
     - ``MNPD`` is in triode at ss with 1.25 times the current, and the boosters' pull-ups have 40 to 130 mV at ss and -40 C.
     - minor
     - Listed with the other exceptions under F4.
     - ``python -m badringsizer headroom``.
   * - B9
     - The bias capacitors take about 2950 um2 of MIM with the ring loads; the whole cell would be 8000 to 9500 um2 against 10000.
     - minor
     - The core is 5641 um2, and the whole cell 12144 um2 (findings C2 and W5).
     - The area row, listed in ``signoff/pending`` with its figure.
   * - B10
     - The tail faults must halve only the current-setting device of the load replica's sink, not its cascode, booster, the ``itail`` diode, the ``vcn`` copy or the preset's detector.
     - minor
     - ``badringsizer/tailfault.py`` picks exactly the ring and half-replica tails and ``MSI``.
     - ``tests/test_tailfault.py``, and ``tests/faults/tail_w_halved.patch``, which halves the same devices in the sources.

Checked by the reviewer and no fault: replica_feedback_open still fails pushing (``va`` rails high, ``vbp`` settles at 0.10 to 0.26 V and the frequency stops following ``vctrl``); quad_cap_doubled is unaffected; the two loops form a cascade, ``vtn`` never feeds back into the swing loop. Not checked: OTA poles, the current loop at low ``itail`` (since measured, B2), extraction.

Findings of the control cells
-----------------------------

Found in our own runs of the V-to-I converter and the band DAC (Control input in *Ring VCO*):

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The output current moves +0.50 to +1.14 %/V with ``vdd`` at 0.6 V and code 8, against 0.5 %/V. The converter's drain follows ``vrp``, which follows ``vdd``, and the self-cascode shields it only about 40 times; at ss and -40 C the DAC's booster runs out of gain at 1.1 V.
     - serious
     - None yet. Three variants were tried and not kept (a fixed booster, a separate cascoded fixed share, a follower-referenced booster: best +0.36 to +1.04 %/V). The fix that would hold is an amplifier that forces the converter's drain to a voltage referred to ``vss``, with a matching regulation of the DAC's ``sum``.
     - control_supply, listed in ``signoff/pending`` with its figure.
   * - C2
     - The cells of the whole VCO come to 10548 um2 before its wiring, over the 10000 um2 of the area row. The control cells take 3812 um2 of it.
     - serious
     - None yet. The DAC's mirror is sized for the mismatch row, which it meets with 0.04 % to spare, so it cannot shrink much; ``MVC`` (512 um2 of gate) and the core's compensation capacitors (2 x 1156 um2) are the places to look when the whole cell is drawn.
     - The area row: the whole cell is 12144 um2 (finding W5).
   * - C3
     - The sizer's predicted output current reads 16.1 % over the extracted pair at ff, 85 C and 0.35 V, past the 15 % the issue allows.
     - minor
     - The hand model leaves out the mirror's drain-voltage difference and the self-cascode; the trim on the testbench, not the hand model, sets the drawn sizes.
     - ``python -m badringsizer vi --compare``; ``tests/test_control.py`` keeps the schematic comparison as a listed miss.
   * - C4
     - ``vi_converter`` and ``band_dac`` take ``vnb`` and ``vcb`` from the core, which has them as inner nets only.
     - minor
     - ``ring_core`` brings both out as ports, and ``ring_vco`` wires them to both cells and the converters' tails.
     - lvs of ``ring_core`` (14 ports) and ``ring_vco`` in ``signoff run signoff/ring_vco.toml``.


Findings of the whole cell
--------------------------

Found while the whole ``ring_vco`` cell was joined and its tune testbench written (Whole cell in *Ring VCO*):

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The converters' tail ``M5`` (2 um / 0.5 um) was sized against the 4 um / 0.5 um diode of the converter testbench, but in the cell its gate is the core's ``vnb``, whose diode ``MNB`` is 4 um / 2 um. Each tail then carried about 40 uA in place of 10 uA: on the schematic at tt a converter drew 61 uA and a dummy 47 uA, and the first tune run read 1.57 mA at tt, 27 C.
     - serious
     - ``M5`` is now a copy of ``MNB`` at half its width (2 um / 2 um). The sizer takes both from one constant, ``BIAS_DIODE`` in ``badringsizer/replica.py``, and the converter testbench's diode copies ``MNB`` too.
     - The supply_current row of the tune testbench at 15 points, and ``tests/test_converter.py``, which holds ``M5`` and the predicted current against ngspice.
   * - W2
     - The whole cell's wiring adds 13.7 to 15.4 fF to each ring node (extraction of ``ring_vco``), about 8 % of the node, so the ring needs about 8 % more current for 528 MHz.
     - minor
     - The MIM now gives up the converters' inputs (2 x 8.6 fF) and that wiring (14.8 fF): 6.2 um square, 58.7 fF. The core's testbenches hang 32 fF on each ring node in its place.
     - The tune testbench; the core testbench at 15 points (core_frequency, core_current).
   * - W3
     - A staircase of ``vctrl`` in one transient does not settle within 20 ns: after a 50 mV step the frequency still moved by several percent at the end of the plateau (schematic, tt). The DAC mirror's gate ``vrp`` (about 4.5 pF on the 20 to 50 uA reference) and the slew of review finding B5 are the slow parts.
     - minor
     - The tune testbench starts every figure from its own operating point, so no figure waits on a step. The closed loop will see the slow pole, which is far above its bandwidth.
     - The project row tune_settled (largest drift of the period across a measuring window at most 0.5 %).
   * - W4
     - The converters' input capacitance changes with ``vdd``: at fs and 85 C on the schematic the whole cell pushes +6.1 and +5.4 %/V, the same cell with 17.2 fF ideal capacitors in place of the converters +4.3 and +3.6 %/V. Ideal 10 uA tails in the converters made it worse (+7.2 %/V), so the tail current is not the cause. With the core's body effect (+2.8 %/V at hot corners) and the control pair (+0.8 %/V of current) the locked pushing row misses at one slope.
     - serious
     - None yet. Candidates: a narrower input pair in the converters (half the capacitance, at the cost of delay, which already misses its stretch row), or a cascode between the input pair and its load so that the Miller part no longer follows ``vdd``.
     - The pushing row of the tune testbench, listed in ``signoff/pending`` with its figure.
   * - W5
     - The whole cell is 12144 um2 (231.7 um x 52.4 um), against 10000 um2. The core's height sets the row, and the control cells and the converters stand beside it.
     - serious
     - None yet (finding C2 lists the places to look).
     - The area row, listed in ``signoff/pending`` with its figure.
   * - W6
     - signoff's RC extraction of ``ring_core`` gives a different netlist from one run to the next on the same GDS, and on some of them the core testbench's operating point at 1.1 or 1.3 V failed (sf 27 C, then tt -40 C, then ff 85 C), which voided those runs.
     - minor
     - The core testbench runs as ``python3 -m badringsizer.corebench --command``: each supply run is a session that tries its operating point without and then with ``.option noopiter``, which between them converged on every failing netlist kept. A supply staircase in one transient was tried and not kept (W3's slow settling).
     - ``tests/test_corebench.py`` (a retry on the second option, and a failure with both); the core rows at 15 points in each sign-off run.
   * - W7
     - Wire resistance in ``ring_vco`` lowers Kvco by 42 and 53 MHz/V at tt, 27 C, and the kvco row keeps only 51.7 MHz/V of margin at its worst point (848 MHz/V at sf and -40 C), under the twice-the-difference the plan asks of every tuning row.
     - minor
     - None yet. The difference moves Kvco away from 900 MHz/V, so the row itself holds with resistance; a converter with a flatter curve at cold corners (more degeneration) would restore the margin.
     - ``make rc-check``, which ends with 1 on it (``doc/rc_check.rst`` holds the figures), and the project row kvco_rc at 15 points (11 of 30 slopes over 794.1 MHz/V, all at -40 C but one of 794.2 MHz/V at ff and 27 C), listed in ``signoff/pending``.


Findings of the iq and startup testbenches and the faults
---------------------------------------------------------

Found while the iq and startup testbenches and the four faults of the architecture were added (sections Testbench ``iq``, Testbench ``startup`` and Faults in *Ring VCO*):

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - Under mismatch the lag of Q behind I spreads with a sigma of 6.9 degrees over 40 samples at tt (mean -1.6, mean - 3 sigma -22.4, mean + 3 sigma +19.2 degrees), against 2 degrees at 3 sigma. Split on 15 samples with the ring nodes written, the converters' part has a sigma of 6.7 degrees and the ring's part (cell 3 behind cell 1) 0.80 degrees. The converters' delay is about 990 ps, nearly half a period, and under mismatch it moves with a sigma of 32 to 36 ps. Taking the mean of both edges cancels offsets, but not a delay that changes with current and slew. The ring's 0.80 degrees alone would give about 2.4 degrees at 3 sigma, over the 1.1 degrees the plan gave the cells.
     - serious
     - None yet. The converter's first stage runs on 10 uA and its mirrors are 0.13 um devices, so its delay and the spread of that delay are large. An AC-coupled inverter chain, searched on the schematic, spreads by 2.9 ps (0.55 degrees of lag) at about 8 uA more a converter; it is not drawn (*CML-to-CMOS converter*, section Delay mismatch). The ring cells need about half their spread as well: larger loads and tails, within the area row that already misses (W5).
     - The locked row iq_error on the iq testbench, listed in ``signoff/pending`` with its figure; ``python -m badringsizer.iqreport --probe`` for the split.
   * - Q2
     - The first tune testbench spent up to 402 ns a point (11 curve runs of 22 ns). A fault's run of its row gets two of the eight cores, so each of the three faults on the tune testbench would have taken about 50 minutes (estimated from the 96 core-minutes of the clean run; not run).
     - serious
     - Runs of 7 ns start and 10 ns window, and a curve searched from both ends and the band check's 0.6 V run: at most 331 ns a point with one band run repeated at 20 ns for a slow ring, about 176 ns in practice. Against the 11-point runs at the 15 points the range ends move by at most 0.1 MHz, Kvco by 0.8 MHz/V, the 528 MHz ``vctrl`` by 0.5 mV and pushing by 0.09 %/V.
     - ``tests/test_tune.py`` (the search on straight, bent and saturating curves gives the slopes and the 528 MHz point of the whole curve) and the tune_settled row at 15 points; the fault runs' costs in the budget table of *Ring VCO*: 33 minutes for the configuration with its faults, still over 30.
   * - Q3
     - R13 expected the halved tails to put 528 MHz out of reach at tt. At tt, 27 C the patched cell still reaches it at code 15 and 0.778 V, with 1.307 mA, so supply_current passes there.
     - minor
     - None needed: at ss and 85 C the curve at code 15 ends at 491 MHz, 528 MHz is out of reach, and the row fails as not measured, which catches the fault.
     - The fault tail_w_halved_current.
   * - Q4
     - With the swing loop cut, the ring runs near 1.12 GHz whatever ``vctrl`` and the code, so pushing fails as not measured, not by value as R6 expected.
     - minor
     - None needed for the catch. The fault cannot count while pushing misses on the clean design (W4), and stands in ``signoff/pending`` until then.
     - The fault replica_feedback_open.
   * - Q5
     - Doubling one load capacitor of cell 3 moves the lag by +2.2 degrees (tt, 27 C, no mismatch: +1.97 degrees). Alone that stays inside 2 degrees, so only the spread of the 40 samples takes the iq row past its limit, and with the spread of Q1 the row fails without the fault too.
     - minor
     - The fault stands in ``signoff/pending`` until iq_error passes on the clean design (Q1).
     - The fault quad_cap_doubled.
   * - Q6
     - From a supply ramp both bias loops need 119 to 175 ns to get inside 5 mV in the whole cell (R14 estimated 25 to 35 ns, and the core alone with an ideal tail reference 62 to 91 ns). The I output reaches 90 % of its settled swing at 86 to 146 ns, against the 50 ns of the startup stretch row.
     - serious for the startup row
     - None yet. The record is 200 ns with the kick at 180 ns, after the latest loop. A start-up aid that presets ``vbp`` and ``vtn`` near their final values, and a faster start of the DAC mirror, are the candidates.
     - The startup stretch row at 15 points.
