Ring core
=========

The ring core is the first part of the 528 MHz VCO that is drawn, laid out and judged by ``signoff``. It holds the four delay cells, the half-scaled replica with its OTA, the swing reference, the bias from ``ibias`` and the cascoded tail mirror. The V-to-I converter, the band DAC and the CML-to-CMOS converters of the full ``ring_vco`` cell come later, so the core takes its tail reference as a current into the pin ``itail``.

Circuit
-------

Each delay cell is an NMOS input pair with PMOS triode loads on ``vbp``, a cascoded NMOS tail and one MIM capacitor from each output to ``vss``. Cell 1 takes its inputs crossed from cell 4, which closes the ring with one inversion.

The replica is half of one cell with its input held at ``vdd``, so its single load carries the whole (halved) tail current. A folded-cascode OTA with an NMOS input pair compares the replica output ``rep`` with ``vsref`` and drives ``vbp``. The compensation capacitor ``CC`` ties ``vbp`` to ``vdd``. We chose a folded cascode over a five-transistor OTA because ``vbp`` must reach about 0.25 V at 1.1 V, below the floor of a simple OTA whose inputs sit near 0.8 V.

``vsref`` is the drop of a cascoded copy of ``ibias`` across four series rppd segments hanging from ``vdd``. The ``ibias`` pin sinks 20 uA through a wide-swing cascoded PMOS mirror, which also feeds the NMOS bias ``vnb`` (through a cascoded diode, so the swing-reference sink sees the same drain voltage as its reference) and the cascode bias ``vcb``.

The tail mirror is fed from ``itail`` at a ratio of 1 to 4. The pin is the cascode gate, and an rppd between it and the tail gate ``vtn`` sets the tail's drain voltage. The resistor drop is the cascode's larger Vgs (L = 0.2 um against 0.3 um for the tail) plus the tail's Vdsat and 80 mV for body effect.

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
     - 20 uA sunk by the chip bias generator
   * - itail
     - input
     - tail reference, 37.5 uA for 150 uA in each ring tail
   * - o1p to o4n
     - output
     - the eight ring nodes; I is cell 1, Q is cell 3

Sizing
------

``python -m badringsizer size`` writes ``design/ring_vco.json`` from a hand sizing on an EKV model of the kit's devices. The model constants (threshold, slope factor and specific current per square, at each corner and temperature, for three lengths) are fitted to ngspice sweeps by ``tools/fit_hand_model.py``, which generated ``badringsizer/handmodel_data.py``. The gm/ID tables (see *Sizer data*) will replace them.

The sizing follows these steps:

- The stage delay is td = 1 / (2 N f) = 236.7 ps for N = 4 and 528 MHz, and the node capacitance is C = td Itail / (k Vsw).
- The tail and its cascode are sized for a Vdsat (taken as 2 ID / gm) of 0.12 V at tt and 27 C. The input pair starts at an inversion coefficient of 0.75 and is widened until the crossing keeps 0.1 V above the two Vdsat at 1.1 V, ss, -40 C and a swing of 0.435 V. The pair's source is its body bias, so the hand model adds a fitted body-effect shift and the sizer solves for the source voltage.
- The loads are sized for the full tail current at a drop of 0.4 V with ``vbp`` at 0.42 V, which keeps ``vbp`` above the OTA's floor at ss and -40 C.
- The MIM capacitor takes what is left of C after the input gate of the next cell, the drains and 28 fF of layout capacitance.
- The replica halves every device of a cell, and the tail mirror input is a quarter of a cell's tail stack, finger for finger.

The delay constant k is not ln 2 here. A first schematic probe of the core (a deck not kept in the repository; tt, 27 C, 150 uA a tail, 0.39 V of replica swing) ran at 681 MHz with 139 fF a node, which gives k = 0.50, and the sizer carries that value. The ring does not reach the replica swing, as the next section shows, and this is why k falls below ln 2.

The layout adds capacitance that the device count does not show. We took it from two extractions of the core at tt and 27 C with 37.5 uA into ``itail`` (``python -m badringsizer rate build/signoff/ring_vco/netlists/ring_core.spice``): 460 MHz with 145.6 fF of MIM and 503.5 MHz with 120.2 fF. The sizer now counts 39 fF a node beyond the devices, and the third extraction, with 112.3 fF of MIM, ran at 529 MHz. The input pair has since doubled for headroom. With it and 85.6 fF of MIM the core ran at 563.2 MHz, which gives 28 fF a node, and with the MIM resized to 97.3 fF it ran at 530.3 MHz against 528.5 MHz predicted.

.. list-table:: Sizes and predictions (``design/ring_vco.json``)
   :header-rows: 1

   * - quantity
     - value
   * - input pair
     - 30 um / 0.13 um, 4 fingers
   * - loads
     - 3.5 um / 0.13 um, 2 fingers
   * - cascode and tail
     - 43.6 um / 0.2 um and 50.8 um / 0.3 um, 8 fingers each
   * - load capacitor
     - 8.0 um x 8.0 um, 97.3 fF
   * - compensation
     - 20.5 um x 20.5 um, 634 fF
   * - predicted frequency at 37.5 uA into ``itail``
     - 528.5 MHz (extracted: 530.3 MHz)
   * - headroom at the crossing (1.1 V, ss, -40 C)
     - 0.134 V above the two Vdsat by the hand model, against 0.1 V required; 0.106 V in the crossing testbench

Findings of the first runs
--------------------------

The ring does not switch fully. With triode loads and 0.4 V of swing, the gain of a cell at the crossing is bounded by about (gm/ID) (Vsw / 2), near 3 even in weak inversion. With this gain the four-stage ring runs close to its linear regime and reaches only about half of the replica swing. In probe decks that are not kept in the repository (schematic, tt, 27 C, 40 ns each), input pairs of 10, 20, 40, 60 and 80 um all swung 0.20 to 0.25 V against 0.40 V in the replica. Lowering ``vbp`` to make the loads more linear raised the swing only to 0.26 V. A cross-coupled NMOS pair on a third of the tail current reached 0.32 V, at 40 % more current. The ``core`` testbench reproduces the short swing on the extracted core at every corner (see Results after extraction). The delay still follows the replica, because the load resistance is Vsw / Itail in both regimes, and the frequency still scales with the tail current. We keep the planned cell and track the swing with the stretch rows ``core_swing`` and ``core_swing_ratio``.

The core pushes about 5 %/V even with an ideal ``itail``. ``python -m badringsizer pushing --netlist build/signoff/ring_vco/netlists/ring_core.spice --itail 38e-6`` runs the extracted core at tt and 27 C with ``itail`` held fixed at 1.1, 1.2 and 1.3 V: 525.5, 528.4 and 531.0 MHz, which is +5.6 %/V from 1.1 to 1.2 V and +4.9 %/V from 1.2 to 1.3 V. The schematic core (the same command with its default netlist) gives +5.7 and +5.1 %/V. Most of it comes from the tail stack. The common source follows ``vdd`` at the crossing, and the cascode passes about a twentieth of that to the tail's drain, where a device at Vds = 0.25 V still moves its current by about 1 % per 10 mV. The rest comes from the input pair's gate capacitance, which moves with the common mode.

In probe decks that are not kept in the repository (schematic, tt, 27 C), a cascode of L = 0.2 um instead of 0.13 um brought the ring from 5 to 3.5 %/V with a 15 um input pair, and a swing reference built from the tail's own unit devices, so that the swing tracks the replica's current, gained less than 1 %/V and was not kept. The plan's budget of 1 %/V for each path is not met, and the locked pushing row waits for the V-to-I converter and the tune testbench.

Testbench ``core``
------------------

``benches/core.sp`` runs the extracted ring core with 20 uA from ``ibias`` and 37.5 uA into ``itail``, kicks the ring with a 50 uA, 0.3 ns current pulse into ``o1p`` at 0.2 ns, and measures the frequency over five periods after 18 ns. It then scales ``itail`` by 528 MHz over that frequency, runs again, takes one secant step from the two runs and runs a third time, 90 ns in all. It prints:

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - f_mhz
     - five periods of the differential crossing of cell 1 after 18 ns, third run
   * - swing_v
     - peak-to-peak of ``o1p`` from 20 to 30 ns
   * - swing_ratio
     - swing_v over ``vdd`` less the mean of ``rep``
   * - idd_ma
     - mean current from the supply from 20 to 30 ns, which carries ``ibias`` and ``itail`` too
   * - t_start_ns
     - from the kick to the first time the differential swing of cell 1 reaches 90 % of its settled peak
   * - itail_ua
     - the corrected tail reference

Results after extraction
------------------------

``signoff run signoff/ring_vco.toml`` passes drc, lvs and pex on ``delay_cell`` (344 um2) and ``ring_core`` (3074 um2, about 60 um x 51 um).

.. figure:: img/ring_core_layout.png

   The ring core as built by ``layout/ring_core.py``: the four cells two by two (X1 X2 over X4 X3) with the ring wires in the column between them, and the bias, replica and OTA on the right under the compensation capacitor. Made by ``klayout -zz -r tools/layout_view.py -rd gds=build/gds/ring_core.gds -rd png=doc/img/ring_core_layout.png``.

Each cell of the ring is the half turn of its diagonal partner, so the wire that closes the ring (X4 to X1) is the image of the wire from X2 to X3.

.. list-table::
   :header-rows: 1

   * - corner
     - f (MHz)
     - itail (uA)
     - swing (V)
     - swing ratio
     - current (mA)
     - start (ns)
   * - tt
     - 528.0
     - 38.0
     - 0.203
     - 0.510
     - 0.846
     - 3.45
   * - ss
     - 527.8
     - 42.6
     - 0.228
     - 0.524
     - 0.928
     - 1.64
   * - ff
     - 527.8
     - 32.9
     - 0.175
     - 0.485
     - 0.756
     - 3.50
   * - sf
     - 528.0
     - 37.4
     - 0.201
     - 0.505
     - 0.832
     - 1.73
   * - fs
     - 528.0
     - 38.2
     - 0.205
     - 0.513
     - 0.853
     - 3.45

The ss corner needs the most current, because its rppd gives more swing and its MIM more capacitance. The swing rows miss at every corner, as described above.

Testbench ``crossing``
----------------------

``benches/crossing.sp`` checks the tail stack of one extracted delay cell at the crossing. Both inputs take the same voltage, the loads get a fixed ``vbp`` of 0.25 V, and a copy of the ring core's mirror input at four times its size (kit devices outside the cell, which ``tests/test_budget.py`` holds to the sizes of ``design/ring_vco.json``) sets 150 uA in the tail. A DC sweep lowers the input common mode, and the figure crossing_margin_v is how far it can fall below vdd - 0.2175 V (the crossing at the worst-case swing) before the tail current drops 2 % below its value there. The binding project row crossing_margin asks for 0.1 V at 1.1 V at all five corners and three temperatures. The worst point is ss at -40 C with 0.106 V, and ff at 85 C has 0.223 V.

The current falls about 1 % for every 100 mV that the common source drops, even well inside saturation. This is the same output conductance that pushes the frequency (see Findings of the first runs).

``python -m badringsizer headroom`` runs the schematic core at its balanced operating point and prints Vds - Vdsat (PSP's ``vdss``) of every transistor. At 1.1 V, ss and -40 C the tail has 0.10 V and the cascode 0.11 V beyond ``vdss``. The loads are triode by design, show as negative and are marked so. Some bias devices leave saturation at the hot and cold extremes, as the design review records.

Testbench ``pnoise``
--------------------

``benches/pnoise.sp`` gives the locked stretch row phase_noise its figure on the ring core, until the full ``ring_vco`` cell exists. It finds the ``itail`` for 528 MHz with two 18 ns runs and a secant step. It then biases a stand-alone delay cell at the ring's operating point (inputs and shorted outputs at the mean ring voltage, ``vbp`` from the core, tail from a copy of the core's mirror input) and reads the short-circuit noise current difference of its outputs with ``.noise`` at 528 MHz. A floating trnoise source of that density goes across the outputs of each of the four cells, with a 20 ps step and an amplitude of sqrt(S / (2 x 20 ps)). The last run lasts 564 ns, and ``python3 -m badringsizer.pnoise`` takes the period jitter from about 287 periods after 20 ns and prints L(1 MHz) = 10 log10(f0^3 sigma_T^2 / (1 MHz)^2), the white-noise case. It also fits the growth of the accumulated jitter against span (near 0.5 on a log scale, as white noise gives).

.. list-table:: ``signoff run`` on the extracted core, stretch row phase_noise (at most -90 dBc/Hz)
   :header-rows: 1

   * - corner
     - L(1 MHz) (dBc/Hz)
     - rms period jitter (fs)
     - noise density (pA/rtHz)
   * - tt
     - -92.7
     - 1917
     - 4.67
   * - ss
     - -92.7
     - 1904
     - 4.87
   * - ff
     - -91.2
     - 2265
     - 4.50

The margin is 1 to 3 dB and the figure is a score, not a gate: trnoise does not repeat under ``signoff``, and two runs at tt moved by 0.25 dB, close to the 0.36 dB expected from about 290 periods. Two later whole runs of ``.ci/run`` gave -93.6 to -90.8 and -92.6 to -90.1 dBc/Hz, with ff the worst each time, so at ff the row can miss on a later draw. Flicker noise and the tail's noise are left out. The cell's flicker corner is near 10 MHz, so the real L(1 MHz) is likely worse. A hand estimate, 4kT gamma gm of the pair (gamma = 2/3) and of the triode loads, gives 3.8 pA/rtHz a cell, 1.9 dB under the 4.67 pA/rtHz that ``.noise`` reads at tt. The loads give 55 % of the noise, twice the hand value, and the pair's induced gate noise adds 12 %.

Simulation rate
---------------

``python -m badringsizer rate build/signoff/ring_vco/netlists/ring_core.spice`` runs the extracted core (165 transistors after finger splitting, 405 capacitors) for 20 ns at tt on one thread. It took 0.79 to 1.03 s per simulated ns on this machine, while other jobs shared the cores. We take 1 s/ns for the extracted core in place of the 0.5 s/ns of the plan. The full VCO adds the converters, the V-to-I converter and the DAC, and will run slower. At 1 s/ns the planned testbenches need:

.. list-table::
   :header-rows: 1

   * - testbench
     - points
     - simulated per point
     - core-minutes at 1 s/ns
   * - core
     - 5
     - 90 ns
     - 7.5
   * - tune
     - 15
     - 200 ns
     - 50
   * - iq
     - 40 samples
     - 30 ns
     - 20
   * - startup
     - 15
     - 40 ns
     - 10
   * - pnoise (built, on the ring core)
     - 3
     - 600 ns
     - 30

That is about 120 core-minutes for the VCO before faults, twice the plan's figure, so the VCO alone fills the 60 minutes of CI on two cores. ``tests/test_budget.py`` holds every deck under ``benches/`` to its budget in ``badringsizer/budget.py``.
