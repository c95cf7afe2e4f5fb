gm/ID tables and mismatch coefficients
======================================

The sizing engine of Celdra reads the transistors of the kit only through two kinds of file that ngspice makes. The gm/ID tables give every small-signal figure of sg13_lv_nmos and sg13_lv_pmos over length, gate, drain and bulk voltage at every transistor corner. The Pelgrom file gives the mismatch coefficients of threshold and current factor. Both are build output under build/tables and are never committed, so you rebuild them with make.

Building the tables
-------------------

.. code-block:: sh

   make tables      # bin/celdra sweep -jobs $(JOBS)
   make mismatch    # bin/celdra mismatch -jobs $(JOBS)
   make plots       # bin/celdra plot

``JOBS`` defaults to the number of cores. ``celdra sweep`` writes one ngspice deck for each device and corner into its own run folder, build/sweep/DEVICE_CORNER, with a copy of the kit's ``.spiceinit``. It then runs at most ``JOBS`` of them at a time, each with one thread, and prints a line on stderr as each run starts and ends. A table is written to a temporary file and renamed into place only when its run ended without an ngspice error and its data read back complete. A failed run leaves the old table untouched, and the command exits non-zero after all runs, naming the log of each failed run.

.. list-table:: Options of ``celdra sweep``
   :header-rows: 1
   :widths: 15 85

   * - Option
     - Meaning
   * - ``-jobs N``
     - ngspice runs at a time (default: the number of cores)
   * - ``-corners NAMES``
     - corners to sweep (default: every transistor corner below)
   * - ``-devices NAMES``
     - sg13_lv_nmos, sg13_lv_pmos or both (default)
   * - ``-out DIR``
     - folder of the tables (default build/tables)
   * - ``-work DIR``
     - folder of the run folders (default build/sweep)
   * - ``-kit NAME``
     - kit under ``PDK_ROOT`` (default ihp-sg13g2)
   * - ``-limits FILE``
     - specification whose corners are swept (default signoff/opamp1.limits.toml)

The run made for this page (``make tables mismatch plots JOBS=2`` at commit c6e2876, on two cores of this project's machine) took 53 s for the ten tables, the Pelgrom file and both plots.

Corners
-------

The corners are read from the ``[[corner]]`` tables of the specification, and the crossings of its ranges are added to them. Passives do not change a transistor, so a table is swept once for each process and temperature, and a corner that differs only in its passives or supply reads the table of the first corner with the same transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 30

   * - Corner
     - Process
     - Temp (C)
     - vdd (V)
     - R, C
     - Table
   * - tt
     - tt
     - 27
     - 1.20
     - typ
     - tt
   * - ss_hot
     - ss
     - 85
     - 1.08
     - wcs
     - ss_hot
   * - ff_cold
     - ff
     - -40
     - 1.32
     - bcs
     - ff_cold
   * - ss_cold_low
     - ss
     - -40
     - 1.08
     - wcs
     - ss_cold_low
   * - ff_hot_low
     - ff
     - 85
     - 1.08
     - bcs
     - ff_hot_low
   * - ss_passives_bcs
     - ss
     - 85
     - 1.08
     - bcs
     - ss_hot
   * - ff_passives_wcs
     - ff
     - -40
     - 1.32
     - wcs
     - ff_cold
   * - ff_hot_mid
     - ff
     - 85
     - 1.20
     - bcs
     - ff_hot_low
   * - ff_hot_high
     - ff
     - 85
     - 1.32
     - bcs
     - ff_hot_low
   * - ff_hot_low_wcs
     - ff
     - 85
     - 1.08
     - wcs
     - ff_hot_low
   * - ff_hot_mid_wcs
     - ff
     - 85
     - 1.20
     - wcs
     - ff_hot_low
   * - ff_hot_high_wcs
     - ff
     - 85
     - 1.32
     - wcs
     - ff_hot_low
   * - ss_passives_bcs_room
     - ss
     - 27
     - 1.08
     - bcs
     - ss_passives_bcs_room
   * - ss_passives_bcs_cold
     - ss
     - -40
     - 1.08
     - bcs
     - ss_cold_low
   * - ss_passives_bcs_mid
     - ss
     - 85
     - 1.20
     - bcs
     - ss_hot
   * - ff_passives_wcs_room
     - ff
     - 27
     - 1.32
     - wcs
     - ff_passives_wcs_room
   * - ff_passives_wcs_mid
     - ff
     - -40
     - 1.20
     - wcs
     - ff_cold
   * - tt_hot
     - tt
     - 85
     - 1.20
     - typ
     - tt_hot
   * - ss_passives_bcs_room_mid
     - ss
     - 27
     - 1.20
     - bcs
     - ss_passives_bcs_room

Grid
----

Every device is drawn with one finger, with its source at 0 V, and each corner and device is swept at six finger widths (0.25, 0.5, 1, 2, 4 and 8 um), one ngspice run a width. The current density of the kit's devices depends on the finger width, by up to a factor of two between 0.44 um and 6 um at ss and -40 C, so a width-blind table misjudges narrow stack devices and wide output devices. The 0.25 um finger was added for stack devices that carry a single 0.25 uA unit at short L. Without it, a sizing whose stack fingers were 0.19 to 0.3 um wide had its Iq predicted 20 to 46 % above ngspice at ff_cold and ff_hot_low, and with it within 1 %. A PMOS is driven with negative gate and drain voltages and a positive bulk, and every voltage, current and conductance in its table is a magnitude. One ngspice run holds all fifteen lengths in parallel and sweeps VGS for each pair of VSB and VDS.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Variable
     - Points
     - Values
   * - L
     - 15
     - 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 3, 4, 5, 7, 10 um
   * - VGS
     - 54
     - 0 V to 1.325 V in 25 mV steps
   * - VDS
     - 10
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.32 V
   * - VSB
     - 4
     - 0, 0.2, 0.4, 0.6 V

Table files
-----------

The 2 um table of a device and corner is named DEVICE_CORNER.txt, and the others DEVICE_CORNER_wNNN.txt with the finger width in nm. A table is plain text. Its first line names the generator, and the header lines that follow give the device, the corner with its process, temperature and supply, the ngspice version, the kit, the drawn width, the four grid lists, the columns and their units. Each following line is one grid point, with VGS running fastest, then VDS, VSB and L.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Column
     - Unit
     - From the PSP operating-point variables
   * - l, vgs, vds, vsb
     - m, V
     - the grid point
   * - id_w
     - A/m (uA/um)
     - ids / W
   * - gm_id, gds_id, gmb_id
     - 1/V
     - gm, gds and gmb over ids
   * - cgg_w
     - F/m
     - (cgg + cgsol + cgdol) / W
   * - cgd_w
     - F/m
     - (cgd + cgdol) / W
   * - cdd_w
     - F/m
     - (cdd + cgdol + cjd) / W
   * - vth, vdsat
     - V
     - vth and vdss
   * - sid_w
     - A^2/Hz/m
     - sid / W, the white drain-current noise density
   * - sfl_w
     - A^2/Hz/m at 1 Hz
     - sfl / W, the flicker drain-current noise density at 1 Hz

Note that PSP's cgg, cgd and cdd are intrinsic, so the overlap capacitances and the drain junction are added to give the capacitances that an .ac run sees. The junction follows the kit's default drain area for one finger, so a device drawn with other fingers or diffusion sizes has a somewhat different Cdd.

Lookup
------

``::celdra::tables::lookup DEVICE CORNER L VDS VSB GIVEN VALUE COLUMN ?FOLDER? ?WIDTH?`` returns a column where the given column (vgs, gm_id or id_w) has the given value. Without a finger width it reads the 2 um table. With one, it interpolates between the two tables around it in log W (as a logarithm for id_w and the noise densities), and a width outside 0.5 to 8 um takes the nearest table. The command line does the same and also accepts the crossing corners:

.. code-block:: sh

   bin/celdra lookup sg13_lv_nmos tt 1e-6 0.6 0 gm_id 15 id_w

The interpolation is multilinear. L is interpolated in log L, VDS and VSB linearly. Along VGS, id_w and both noise densities are interpolated as logarithms, because they grow exponentially in weak inversion, and every other column linearly. gm/ID is read only above its peak in weak inversion, where it falls with VGS, so a gm/ID above the peak of a node is refused. A request outside the grid in L, VDS, VSB or the given column is an error, never an extrapolation. A missing table, a missing column, a value that is not a number, a row out of grid order and a truncated file each fail with the file and line.

The table below shows a lookup at L = 1 um, VDS = 0.6 V, VSB = 0 and gm/ID = 15 per V from the run named above.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 14

   * - Device, corner
     - ID/W (A/m)
     - VGS (V)
     - gds/ID (1/V)
     - Vth (V)
     - VDSsat (V)
   * - NMOS tt
     - 1.745
     - 0.328
     - 0.457
     - 0.252
     - 0.139
   * - NMOS ss_hot
     - 0.992
     - 0.305
     - 0.511
     - 0.256
     - 0.149
   * - NMOS ff_cold
     - 3.204
     - 0.350
     - 0.412
     - 0.249
     - 0.129
   * - NMOS ss_cold_low
     - 2.967
     - 0.440
     - 0.425
     - 0.338
     - 0.128
   * - NMOS ff_hot_low
     - 1.070
     - 0.217
     - 0.480
     - 0.166
     - 0.151
   * - PMOS tt
     - 0.507
     - 0.439
     - 0.074
     - 0.352
     - 0.142
   * - PMOS ss_hot
     - 0.338
     - 0.428
     - 0.062
     - 0.364
     - 0.152
   * - PMOS ff_cold
     - 0.781
     - 0.440
     - 0.089
     - 0.334
     - 0.131
   * - PMOS ss_cold_low
     - 0.753
     - 0.535
     - 0.089
     - 0.428
     - 0.130
   * - PMOS ff_hot_low
     - 0.363
     - 0.333
     - 0.061
     - 0.270
     - 0.153

Plots
-----

``celdra plot`` draws gm/ID against ID/W at VDS = 0.6 V and VSB = 0 for L = 0.13, 1 and 10 um at every corner, with gnuplot, into build/plots. The plots below were copied from that folder after the run named above, when the tables had five corners. The weak-inversion plateau moves from about 26 per V at 85 C to about 40 per V at -40 C, while the strong-inversion end moves little. The fall of the long PMOS curves at the lowest currents at -40 C is the leakage floor of the device, which is why a lookup reads gm/ID only above its peak.

.. image:: figures/gmid_sg13_lv_nmos.png
   :alt: gm/ID against ID/W of sg13_lv_nmos at five corners

.. image:: figures/gmid_sg13_lv_pmos.png
   :alt: gm/ID against ID/W of sg13_lv_pmos at five corners

Mismatch coefficients
---------------------

``celdra mismatch`` places 1000 square devices of 1 um x 1 um and 1000 of 4 um x 4 um of each type in one circuit at the kit's mismatch corner (mos_tt_mismatch, 27 C), where each instance draws its own threshold, mobility, width and length deviations. The seed is fixed with ngspice's ``.option seed``, so two runs give the same file. Each device is biased at VDS = 50 mV and at VGS of 0.25 V and 0.9 V, where gm/ID is about 20 and 1.4 per V. At each bias the relative current deviation is d(beta)/beta - (gm/ID) dVT, so the two biases separate the threshold deviation from the current-factor deviation of every sample. The single-device coefficient is sigma x sqrt(W L), and the pair coefficient is taken from the differences of consecutive samples. Each coefficient is the root mean square over the two areas.

The file build/tables/pelgrom.txt holds, from the run named above:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Device
     - A_VT, one device (mV um)
     - A_beta, one device (% um)
     - A_VT, pair (mV um)
     - A_beta, pair (% um)
   * - sg13_lv_nmos
     - 3.88
     - 0.674
     - 5.40
     - 0.940
   * - sg13_lv_pmos
     - 2.20
     - 0.540
     - 3.05
     - 0.751

The kit's mismatch section gives a single-device threshold sigma of 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over sqrt(W L). Its current factor moves through the mobility (0.5 % um and 0.33 % um) and through 4 nm of width and 2 nm of length deviation, which for a square device add to 0.67 % um (NMOS) and 0.56 % um (PMOS). A pair is sqrt(2) times wider than one device. The fitted figures lie within 6 % of these hand figures, and the test that compares them has a limit of 12 %, which still fails on a factor of sqrt(2). Use the pair coefficient for the offset of a differential pair, sigma(dVT) = A_VT,pair / sqrt(W L).

How the tables are tested
-------------------------

``make unit`` runs these checks after ``make tables`` and ``make mismatch``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test file
     - What it holds
   * - tests/tables_direct.test
     - One grid point of each of the sixteen tables (two devices at eight corners) (L = 1 um, VGS = 0.55 V, VDS = 0.6 V, VSB = 0.2 V) against a direct ngspice run of the same device, bias and corner. ID from the drain source and gm, gds and gmb from central differences must agree within 1 % (gmb 2 %). Cgg, Cgd and Cdd from an .ac run must agree within 3 %, and both noise densities from a .noise run within 5 %. Vth is held within 60 mV of the threshold extrapolated at the largest gm in the linear region, and VDSsat within 30 % of a hand estimate, both loose enough for the different definitions and tight enough to fail on a factor of 2.
   * - tests/mismatch.test
     - The Pelgrom coefficients against the kit's own parameters within 12 %, the separation of threshold and current factor on made-up samples, a repeated run, and garbled coefficient files.
   * - tests/tables.test
     - Lookups on a small synthetic table (tests/cases/tables, written by tests/cases/make_tables.tcl) against hand-interpolated rows, requests just past each edge of the grid, gm/ID on both sides of its peak, garbled tables and the corner reader.
   * - tests/sweep.test
     - The grid, the decks, the forming of a row, and runs that fail: under the made-up kit name nokit and through a stand-in ngspice that reports an error or leaves no data. Each must exit non-zero, name its log and leave the old table as it was.

In a run of tests/tables_direct.test at commit c6e2876, on the tables of the run named above, the largest differences between the tables and the direct runs were 0.01 % for gm/ID, ID/W and gds/ID, 0.14 % for the capacitances and 0.8 % for the white noise density. The extrapolated threshold lay up to 44 mV above the model's vth, and the model's VDSsat up to 17 % below the hand estimate.
