Design review findings
======================

The plan in *badringsizer architecture* went through one design review before any design work, and *Design review of the plan* gives each finding with its failing case and the fix taken into the plan. The fixes now stand in the architecture under Ring VCO (with its Simulation budget), Charge pump and Faults. This page keeps our own record of the twelve findings R1 to R12. For each we note where the fix stands in the circuit and which test or sign-off run covers it.

So far we have the delay cell and the ring core (schematic, layout, and signoff's drc, lvs and pex), the first hand sizing in ``badringsizer/delay_cell.py``, the ``core`` testbench on the extracted ring core and the ``crossing`` testbench on the extracted delay cell. The V-to-I converter, the band DAC, the CML-to-CMOS converters, the tune, iq, pnoise and startup testbenches, the faults, the charge pump and the closed loop are not built. A finding that rests on one of those is marked "not yet covered", and its rows stand in ``signoff/pending`` under ``unbuilt:``.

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
     - A four-bit multiplying DAC with steps of at most 6 % (span 2.4) scales the whole V-to-I current, so frequency and Kvco move together. Not built yet.
     - On paper only: ``tests/test_vi.py`` predicts the code, the window ends and Kvco at ss 85 C and ff -40 C from the first cut of ``python -m badringsizer vi``, and holds the DAC to 6 % steps. The rows tuning_low, tuning_high and kvco wait for the circuit.
   * - R2
     - At ss and -40 C the converter falls from about 0.42 V to 0.33 V of Vgs between 0.6 V and 0.35 V of ``vctrl``, with 8.6 times less current. Under the Kvco ceiling the lower half of the window tunes at most 90 MHz, against the 103 MHz needed, and tuning_low fails.
     - serious
     - The multiplying DAC of R1 keeps the curve shape at every code and brings the half step down to 16 MHz. The sizer checks f at 0.35 V at ss and -40 C and Kvco at ff and -40 C before layout. Not built yet.
     - On paper only: the first cut leaves f(0.35 V) at 360 MHz at ss and -40 C. The tuning_low row waits for the circuit.
   * - R3
     - The I/Q budget left out the converters. Measured at one crossing after them, their offsets add about 4 degrees at 3 sigma, and 5 fF more on the wire that closes the ring gives -0.9 degrees.
     - serious
     - The figure is the lag of the fundamental, taken as the mean of the rising and falling differential crossings, which cancels converter offsets to first order. The budget is split by RSS (cells 1.1 degrees, converters 0.6, wiring 0.2), and converter gates are counted in the load. The four cells are placed two by two in the ring core layout.
     - Not yet covered. Planned: iq_error with 40 samples, iq_error_corners, a unit test of the lag measurement on synthetic edges with known lag and offset, and the quad_cap_doubled fault.
   * - R4
     - At about 0.8 s per simulated ns for the whole cell, the planned testbenches need hours of CI on two cores, and a 5 us phase-noise record runs past the 30-minute limit of one run.
     - serious
     - Every testbench has a budget in simulated ns, with one or two transients per point on staircases of about 12 ns plateaus, iq samples started from the stored code and ``vctrl``, phase noise from about 300 cycles of period jitter and closed-loop runs started by .ic. The rate of the extracted core is measured first.
     - ``python -m badringsizer rate`` measures the extracted ring core in seconds per simulated ns on one thread. ``tests/test_budget.py`` holds each deck's transient length to its budget: ``core`` 90 ns, ``crossing`` none (DC), ``pnoise`` 600 ns, about 287 periods of jitter. ``.ci/run`` prints its wall time and the core count, which are read at each review. Budgets of the testbenches not built yet are not yet covered.
   * - R5
     - Halving only the ring tails leaves the replica, ``vbp`` and the load resistance as they were. The ring runs at half current and half swing with the same delay, so tail_w_halved fails neither tuning_high nor supply_current.
     - serious
     - The fault halves every output device of the tail mirror, ring and replica alike. tuning_high then fails by value, and supply_current fails as not measured because the 528 MHz search (in may_fail) cannot reach its point.
     - Not yet covered. Planned: the faults tail_w_halved_tuning and tail_w_halved_current.
   * - R6
     - Opening the OTA output leaves ``vbp`` held by the compensation capacitor to ``vdd``. In a transient pushing then passes, and from a fresh operating point the loads turn off and the run is void.
     - serious
     - The fault cuts the wire from the replica output to the OTA sense input and ties that input to ``vss``, so ``vbp`` rails low and pushing fails by value. Moving the compensation capacitor to ground was rejected because it weakens supply rejection.
     - Not yet covered. Planned: the fault replica_feedback_open.
   * - R7
     - At 1.1 V, ss and -40 C with the worst-case swing, the common source at the crossing settles near 0.29 V while the tail and its cascode need 0.30 V. The cascode loses its gain where the delay is set, and pushing rises to 10 to 20 %/V.
     - serious
     - The tail is sized at the crossing, with tail and cascode near Vdsat = 0.1 V and 0.1 V to spare at that corner. The hand sizing checks this condition, with the input pair's body effect, and widened the pair to 30 um to meet it.
     - The binding project row crossing_margin on the extracted delay cell at all five corners, -40, 27 and 85 C and 1.1 V (worst 0.106 V at ss and -40 C). ``tests/test_delay_cell.py`` holds the hand check to a hand calculation with cases just below and above its limit. ``python -m badringsizer headroom`` reports Vds - Vdsat of every transistor at the balanced operating point. The transient minimum is not yet covered.
   * - R8
     - The ``ibias`` copy under the swing resistor and the PMOS fold from the V-to-I converter have drains that follow ``vdd``. Uncascoded at L = 0.5 um, each gives 10 to 20 %/V of pushing, and the DAC outputs add the same.
     - serious
     - Every supply-facing current path is cascoded and held to a pushing budget of 1 %/V. In the ring core the tail mirror and the ``ibias`` copy are cascoded. The fold and the DAC are not built yet.
     - Not yet covered. Planned: pushing at all 15 points, and the sizer's per-path pushing prediction compared once with a simulation.
   * - R9
     - The 20 fF pin alone takes 12.7 uA at 528 MHz, and a two-inverter taper switches about 50 fF, so each converter needs about 40 uA rather than 25.
     - minor
     - Four converters at 40 uA on cells 1 and 3, and dummy input stages at 10 uA on cells 2 and 4. The drawn converter takes 36.6 to 45.0 uA over the 15 points, and its dummy about 21 uA, because it keeps the stage that sets the input's Miller load.
     - The stretch row converter_current of the ``converter`` testbench (over 40 uA at 9 of 15 points). supply_current at ss and 85 C waits for the ring_vco cell.
   * - R10
     - A symmetric netlist ramped with its supply stays balanced, and growth from a rounding-level seed takes about 57 ns, past the 50 ns of the startup row.
     - minor
     - Every VCO testbench gives the ring the same short current pulse into one node of cell 1. trnoise cannot serve, because it does not repeat under sign-off.
     - The ``core`` testbench applies the kick and prints the start time. The startup row is not yet covered.
   * - R11
     - The charge-pump configuration has no VCO, PFD or divider, so a glitch measured "with the loop in lock" cannot be set up.
     - minor
     - The glitch is measured on a first-cut loop filter precharged to the typical lock voltage, with equal minimum-width up and down pulses at 33 MHz.
     - Not yet covered. Planned: the glitch row.
   * - R12
     - Mismatch samples run only at tt and 27 C, so the I/Q row says nothing of the other 14 points.
     - minor
     - The binding row iq_error_corners takes the same lag without mismatch at all 15 points from the tune testbench.
     - Not yet covered. Planned: iq_error_corners.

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
     - The cascode went from L = 0.13 um to 0.2 um (5 to 3.5 %/V with the 15 um pair). A swing reference built from the tail's unit devices gained little and was not kept. The 1 %/V budget a path is not met.
     - ``python -m badringsizer pushing`` measures it, and ``tests/test_pushing.py`` holds its arithmetic. The locked pushing row waits for the V-to-I converter and the tune testbench.
   * - F3
     - The first hand sizing left out the input pair's body effect. It claimed 0.13 V of headroom at 1.1 V, ss and -40 C, where the crossing testbench on the same cell gave 0.068 V (``signoff sim signoff/ring_vco.toml crossing --corner ss --at vdd=1.1 --at temp=-40 --schematic``, 15 um pair).
     - serious
     - The hand model carries a fitted body-effect shift, and the pair grew from 15 um to 30 um. The extracted cell now keeps 0.106 V.
     - The crossing_margin row, and ``tests/test_headroom.py``, which holds the hand model's common source to a simulated operating point within 40 mV.
   * - F4
     - At 1.1 V and the hot or cold extreme corners some bias devices leave saturation at the balanced operating point: the OTA's output cascodes where ``vbp`` sits near its floor (ss), and the PMOS cascode of the ``vcb`` branch (ss and ff at 85 C), by up to 0.2 V.
     - minor
     - None yet. The replica still holds its reference within 10 mV at those points. The bias network needs its own cascode biases, which is left for the refinement of the VCO.
     - ``python -m badringsizer headroom --corner ss --temp 85 --vdd 1.1`` shows it. No row judges it yet.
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
     - The DAC decodes the four bits to 15 branches, each adding at most 6 % of the current below it, and all 15 steps and the span are checked at every corner.
     - Not yet covered (band DAC not built).
