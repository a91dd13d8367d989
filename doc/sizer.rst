Sizer data
==========

The sizer stands on device data of its own. The first sizing of the ring core (see *Ring core*) uses an EKV hand model fitted to a few ngspice sweeps. The gm/ID tables and the Pelgrom coefficients below are the data that the delay-cell, replica and V-to-I equations will read as they replace the hand model.

Batch runs
----------

``badringsizer/ngspice.py`` runs ngspice in batch mode through spicelib. Each deck is rendered from a jinja2 template under ``badringsizer/templates/`` and runs in a folder of its own with one thread, so runs never share files. A bounded pool runs the jobs, sized to the machine's cores unless told otherwise.

- Every run gets the kit's ``.spiceinit`` and ``.options seed=N`` from its job, so a mismatch draw repeats exactly. The ``rndseed`` variable alone did not repeat the kit's ``agauss`` draws in ngspice 45.
- spicelib asks ngspice for KiCad, LTspice and PSPICE compatibility by default. We switch that off, because the kit's model expressions need ngspice's own behaviour.
- A missing ngspice, a missing kit, a template value left undefined, a non-zero exit, an error line in the log, a time-out or an unreadable trace raises an error that names the run and its log. A batch reports every failed run once all have ended.

gm/ID tables
------------

``python -m badringsizer tables`` sweeps sg13_lv_nmos and sg13_lv_pmos at the five process corners of the locked specification and at -40, 27 and 85 C. The device is 1 um wide with one finger, so every quantity is per um of width. pmos values are stored as magnitudes.

.. list-table:: Sweep grid
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.13, 0.15, 0.18, 0.22, 0.27, 0.35, 0.5, 0.7, 1.0, 1.4 and 2.0 um
   * - Vgs
     - 0 to 1.2 V in 10 mV steps
   * - Vds
     - 0.05 to 1.2 V in 50 mV steps
   * - Vsb
     - 0

One ngspice run per device, corner, temperature and length writes id, gm, gds, gmb, cgg, cgs, cgd, cdd, vth and vdsat, from which gm/ID, gm/gds, ft = gm / (2 pi cgg) and id/W follow. PSP reports cgg, cgs and cgd without the overlap charge, so the tables add ``cgsol`` and ``cgdol`` back. The full cgg then matched an AC measurement of the gate (1.603 fF/um), and cdd, with the junction of a 1 um drain, matched within 1.2 %. The tables go to ``build/gmid/``, one file per device, corner and temperature. Each records the grid, the command that made it, the ngspice version and the kit. The kit carries no release number, so the file records the heading of its change log, the PSP revision named in ``cornerMOSlv.lib`` and a sha256 of the MOS model files.

``python -m badringsizer lookup nmos --corner tt --temp 27 --l 0.13 --vgs 0.6 --vds 0.6`` prints one point:

.. code-block:: text

   vgs_v = 0.6000
   id_w_ua_per_um = 18.369
   gm_id_per_v = 10.367
   gm_gds = 17.582
   ft_ghz = 18.904
   vdsat_v = 0.1842

The look-up takes Vgs or gm/ID. It interpolates in log current across Vgs, with local cubics across Vds and log L. On gm/ID it uses the falling branch, the monotonic run of gm/ID that ends at the top of the Vgs sweep, because below about 1e-10 A/um the ratio wiggles with leakage. It refuses any point outside its table and names the bound that was left: gm/ID above the top of the falling branch or below its bottom, Vds outside 0.05 to 1.2 V, or L outside 0.13 to 2 um. At 18 points between the grid lines, id and gm agree with a direct operating point within 0.9 %.

``python -m badringsizer plots`` draws gm/ID against id/W and ft against gm/ID at 27 C, L = 0.13 um and Vds = 0.6 V, one line per corner:

.. figure:: img/gmid_nmos_current.png

   sg13_lv_nmos, gm/ID against id/W.

.. figure:: img/gmid_nmos_ft.png

   sg13_lv_nmos, ft against gm/ID.

.. figure:: img/gmid_pmos_current.png

   sg13_lv_pmos, gm/ID against id/W.

.. figure:: img/gmid_pmos_ft.png

   sg13_lv_pmos, ft against gm/ID.

Pelgrom coefficients
--------------------

``python -m badringsizer pelgrom`` draws 200 pairs of each device at three geometries from the kit's mismatch models (``mos_tt_mismatch``, tt, 27 C). Every instance of the kit's device draws its own parameters, so one deck holds 400 sampled devices and one reference device with mismatch off. The seeds are 1 to 6, one a run.

- The threshold is the gate voltage at 100 nA x W/L with 0.6 V on the drain.
- The current factor comes from the drain current at |Vgs| = 1.2 V and |Vds| = 50 mV.
- Both points are solved together with the reference device's gm/ID at each, so a threshold shift does not leak into the current factor.
- A sample is the difference of two devices, so sigma(dVt) = A_VT / sqrt(WL) holds for a pair. A_VT and A_beta are fitted through the origin against 1 / sqrt(WL).

.. list-table:: Sample sigmas, ``python -m badringsizer pelgrom`` (200 pairs a geometry)
   :header-rows: 1

   * - device
     - W x L (um)
     - sigma(dVt) (mV)
     - sigma(dbeta/beta) (%)
   * - nmos
     - 1 x 0.13
     - 16.03
     - 2.13
   * - nmos
     - 2 x 0.5
     - 4.96
     - 0.89
   * - nmos
     - 5 x 2
     - 1.91
     - 0.28
   * - pmos
     - 1 x 0.13
     - 9.01
     - 2.69
   * - pmos
     - 2 x 0.5
     - 2.95
     - 0.71
   * - pmos
     - 5 x 2
     - 1.05
     - 0.23

.. list-table:: Pelgrom coefficients of a pair, same run
   :header-rows: 1

   * - device
     - A_VT (mV um)
     - kit, pair (mV um)
     - A_beta (% um)
     - kit factuo only, pair (% um)
   * - sg13_lv_nmos
     - 5.69
     - 5.52
     - 0.78
     - 0.71
   * - sg13_lv_pmos
     - 3.21
     - 3.11
     - 0.94
     - 0.47

The kit columns are the one-device sigmas of ``sg13g2_moslv_mismatch.lib`` (``delvto_mm`` 3.9 and 2.2 mV um, ``factuo_mm`` 0.5 and 0.33 % um) times sqrt(2). A_VT lies within 4 % of the kit. A_beta is not a clean Pelgrom figure here, because the kit also draws W and L with fixed sigmas (4 nm and 2 nm) that do not shrink with area. dL / L alone is about 1.5 % a device at L = 0.13 um, which is why the pmos A_beta is twice the factuo value and why the fit leans on the smallest geometry. A sizer that needs the current factor at short L should use sigma^2 = A^2 / WL + 2 (sigma_L / L)^2 + 2 (sigma_W / W)^2 with the kit's values. Each geometry's sigma carries about 5 % of sampling spread at 200 pairs.

Proof of the predictions
------------------------

``python -m badringsizer proof`` holds the hand sizing's frequency and current to ngspice on the netlist that ``signoff`` extracted (``build/signoff/ring_vco/netlists/ring_core.spice``), at the five corners of the specification and 27 C, with the sized 37.5 uA into ``itail``. The prediction scales the swing resistor and the MIM share of the node capacitance by the kit's corner values (rppd sheet 234, 260 and 286 ohm, MIM 0.9, 1 and 1.1 times 1.5 fF/um2) and prints every figure more than 15 % off. CI runs it after ``signoff run``. After the last layout it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - f predicted (MHz)
     - f simulated (MHz)
     - current predicted (mA)
     - current simulated (mA)
   * - tt
     - 528.5
     - 523.2
     - 0.857
     - 0.837
   * - ss
     - 455.4
     - 479.8
     - 0.857
     - 0.831
   * - ff
     - 621.3
     - 582.3
     - 0.857
     - 0.844
   * - sf
     - 528.5
     - 529.3
     - 0.857
     - 0.834
   * - fs
     - 528.5
     - 520.6
     - 0.857
     - 0.840

No figure misses by more than 15 %. The ss and ff frequencies lie 5 % and 7 % inside the prediction, because the MOS corner also moves the delay constant, which the hand model keeps fixed. Kvco has no prediction until the V-to-I converter exists.

V-to-I converter and band DAC
-----------------------------

The converter and the DAC are not drawn yet. ``python -m badringsizer vi`` makes their first cut on paper, on the tuning law of the extracted core. It runs the core at two fixed tail references (36 and 46 uA into ``itail``) at each of the 15 points of the tuning rows and fits f = a itail^b at each (b is near 0.75, not 1). The converter is modelled as a degenerated NMOS (hand model with body effect) plus a fixed share from ``ibias``, and the DAC as 16 codes of equal ratio 1.06, so every step adds 6 % of the current below it and the span is 1.06^15 = 2.40. At each point the code whose frequency at 0.6 V lies nearest 535 MHz is chosen, and the figures of the tuning rows follow from the curve on the 50 mV grid of the window. A grid search over the converter width, the degeneration and the fixed share keeps the best worst margin.

The cut it found (same command, with ``build/vi/core_law.json`` from the last layout) is a 4 um / 0.5 um converter over 16 kohm with a fixed share of 12 uA. At every one of the 15 points it leaves f(0.35 V) under 450 MHz, f(0.85 V) over 620 MHz and Kvco at 495 and 528 MHz between 300 and 900 MHz/V, with a worst margin of 10.6 %. At ss and -40 C it picks code 12, with 360 and 715 MHz at the window's ends and a Kvco of 741 MHz/V. At ff and -40 C it picks code 4, with the same Kvco.

The hand model reads the converter current high. ``python -m badringsizer vi --compare`` runs the same degenerated device in ngspice: the hand model is 7 to 12 % high at 0.6 and 0.85 V, 17 % high at 0.35 V at tt and 46 % high at ss, -40 C and 0.35 V, where the device is in weak inversion. The gm/ID tables will replace it there. The fold, the DAC's own accuracy and the converters' load are not in this cut.

Run time
--------

On this machine (8 cores, no other job running):

.. list-table::
   :header-rows: 1

   * - command
     - ngspice runs
     - wall time
     - workers
   * - ``python -m badringsizer tables``
     - 330
     - 25.7 s
     - 8
   * - ``python -m badringsizer pelgrom``
     - 6
     - 17.1 s
     - 6

With three workers and other jobs sharing the cores the tables took 55 s. CI does not build the full tables. Its tests read the small table in ``tests/cases/gmid/`` and make a few fresh runs of their own.
