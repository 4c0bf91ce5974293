Crossings of the specification's ranges
=======================================

The five locked corners pair the slow transistors with cold and low supply, the fast ones with heat and high supply, and the passives with the transistors. The specification's ranges also allow the other pairings, so each block's shortest bench is run once at those crossings before the corners are counted as closed. These runs are not part of CI.

Crossings
---------

VDDL follows the MOS corner as in the locked corners (1.08 V slow, 1.32 V fast). The HBT section of the model header follows the passives, as in the locked corners. No HBT is placed.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 12 12

   * - Name
     - Crossing
     - MOS
     - Temp
     - VDD
     - Passives
     - Run
   * - slow_cold_high
     - slow, cold, high supply
     - ss
     - -20 C
     - 3.6 V
     - wcs
     - signoff
   * - fast_hot_low
     - fast, hot, low supply
     - ff
     - 85 C
     - 3.0 V
     - bcs
     - signoff
   * - slow_hot_high
     - slow, hot, high supply
     - ss
     - 85 C
     - 3.6 V
     - wcs
     - signoff
   * - fast_cold_low
     - fast, cold, low supply
     - ff
     - -20 C
     - 3.0 V
     - bcs
     - signoff
   * - slow_fast_passives
     - slow MOS, fast passives
     - ss
     - -20 C
     - 3.0 V
     - bcs
     - outside signoff
   * - fast_slow_passives
     - fast MOS, slow passives
     - ff
     - 85 C
     - 3.6 V
     - wcs
     - outside signoff

The benches are ota, ota_headroom, lshift and supply (decks) and tuned (a command bench). ota places the drawn OTA (winc_ota_drawn) on the schematic bias, so it simulates Magic's extraction of build/layout/winc_ota_drawn.gds. It gives Gm and its change with common mode, the Gm balance of the inputs, the excess phase, the supply feedthrough (``supply_ff``, ``supply_ns``) and the output resistance. ota_headroom gives the headroom and saturation margins of the schematic OTA (winc_ota). lshift simulates the schematics of winc_lshift and winc_tgate. supply and tuned place winc_core, so they simulate the extraction of the drawn core (build/layout/winc_core.gds).

How the runs are made
---------------------

``make crossings`` runs ``python3 benches/crossings.py --check``. The script can also be limited to some benches with ``--bench``. It starts two runs at a time, each with one ngspice thread and its own folder build/crossings/BENCH.CROSSING/. The circuits and the layout can change while the runs go on, so the script first copies the working tree (tracked and untracked files, and the drawn layouts of winc_core and winc_ota_drawn) to build/crossings/tree/ and runs every bench from that copy. The local changes against the commit are kept in build/crossings/tree.diff.

The first four crossings are locked corners with another supply. Each is run from the copy as::

   signoff sim signoff/winc.toml BENCH --corner ss --at vdd=3.6 -j 1 --out build/crossings/BENCH.slow_cold_high/signoff
   signoff sim signoff/winc.toml BENCH --corner ff --at vdd=3.0 -j 1 --out build/crossings/BENCH.fast_hot_low/signoff
   signoff sim signoff/winc.toml BENCH --corner ss_hot --at vdd=3.6 -j 1 --out build/crossings/BENCH.slow_hot_high/signoff
   signoff sim signoff/winc.toml BENCH --corner ff_cold --at vdd=3.0 -j 1 --out build/crossings/BENCH.fast_cold_low/signoff

No locked corner has the passive corner of the last two crossings, so they run outside signoff. For each bench the script takes what signoff wrote for the same bench at the crossing with the same MOS corner and temperature (slow_cold_high for slow_fast_passives, fast_hot_low for fast_slow_passives). These are the cells netlist (cells.spice, with the extracted layouts where the bench places them), the start-up file (.spiceinit, which loads the kit's OSDI models) and, for a deck, the assembled deck (run.sp). Only the header lines are written anew, in signoff's form: the kit's model sections for the MOS corner and the passives, ``.option seed=1`` with the ``[spice]`` options of signoff/winc.toml, ``.temp``, ``.param vdd`` and ``.param vddl``. For slow_fast_passives the header is::

   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
   .include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
   .option seed=1 method=gear reltol=1e-4 abstol=1e-10 cshunt=1e-17
   .temp -20
   .param vdd=3
   .param vddl=1.08

A deck then runs as ``ngspice -b run.sp`` in its folder. The tuned bench runs ``python3 benches/tuned.py`` from the copy with the environment that signoff gives a command bench (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD``, ``SIGNOFF_VDDL`` and the others), so winc/ngspice.py reads the new header and the same cells. A log voids the run on the same error lines that signoff uses, and a deck must also have run at the crossing's temperature. A deck whose operating point ngspice found only through its transient fallback still counts, and the script notes it on the run's line.

With ``--check`` the script also runs both reference crossings outside signoff in this way. In the ``make crossings`` run below, all eight such runs (ota, lshift, supply and tuned at the two reference crossings) gave signoff's figures to every printed digit. The ota_headroom run was made without ``--check``.

Results
-------

The limits are the rows of signoff/winc.limits.toml and signoff/winc.toml. The figures are given as the script prints them, and a figure in bold misses its row. The Gm at the fixed typical VC and the supply current are held at tt only, so they are given for information. "failed" would mean that the bench did not simulate; no bench is left so.

.. list-table::
   :header-rows: 1
   :widths: 24 14 10 10 10 10 11 11

   * - Figure
     - Limit
     - slow cold high
     - fast hot low
     - slow hot high
     - fast cold low
     - slow MOS, fast passives
     - fast MOS, slow passives
   * - OTA Gm change per 100 mV of common mode (``ota.gm_cm_pct``)
     - at most 1.5 %
     - 0.27446
     - 0.050194
     - 0.12788
     - 0.27819
     - 0.43585
     - 0.060134
   * - OTA excess phase at 1 MHz (``ota.phase_deg``)
     - -0.3 to 0.3 deg
     - -0.26189
     - **0.33172**
     - **0.37202**
     - **-0.37142**
     - **-0.4702**
     - **0.48247**
   * - OTA output resistance (``ota.rout_mohm``)
     - at least 100 MOhm
     - 817.03
     - 427.23
     - 726.39
     - 653.06
     - 722.3
     - 480.87
   * - OTA Gm balance of the inputs (``ota.gm_ratio_pct``)
     - -0.5 to 0.5 %
     - **-1.4013**
     - **-1.4867**
     - **-1.2256**
     - **-1.7569**
     - **-1.9691**
     - **-1.126**
   * - OTA Gm at the typical VC (``ota.gm_uav``), information
     - 5.9 to 6.5 uA/V at tt
     - 6.5873
     - 5.5964
     - 4.5954
     - 8.236
     - 6.6119
     - 5.6095
   * - OTA headroom at VCM +- 0.2 V (``ota_headroom.headroom_mv``)
     - at least 100 mV
     - 197.08
     - 144.09
     - 239.37
     - 137.22
     - 176.09
     - 146.27
   * - OTA saturation at VCM +- 0.3 V (``ota_headroom.saturation_margin_mv``)
     - at least 0 mV
     - 78.032
     - 135.54
     - 230.38
     - 10.769
     - 57.881
     - 137.96
   * - Level shifter checks failed (``lshift.errors``)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Supply current (``supply.idd_ma``), information
     - at most 0.45 mA at tt
     - 0.20988
     - 0.21008
     - 0.20679
     - 0.21477
     - 0.20946
     - 0.21041
   * - Tuning range (``tuned.gm_range``)
     - at least 1.10
     - 1.982
     - 1.5568
     - 1.2908
     - 2.4198
     - 2.0635
     - 1.4847
   * - Passband edge after tuning (``tuned.edge_mhz``)
     - 0.95 to 1.05 MHz
     - 1.0181
     - 0.99208
     - 1.0205
     - 0.99312
     - 0.9955
     - 1.0177
   * - Passband edge, VOUT load 0.05 pF (``tuned.edge_min_load_mhz``)
     - 0.95 to 1.05 MHz
     - 1.0234
     - 0.99789
     - 1.0256
     - 0.99897
     - 1.0014
     - 1.023
   * - Passband edge, VOUT load 0.15 pF (``tuned.edge_max_load_mhz``)
     - 0.95 to 1.05 MHz
     - 1.0131
     - 0.98625
     - 1.0153
     - 0.98738
     - 0.98972
     - 1.0127
   * - Ripple (``tuned.ripple_db``)
     - at most 1.3 dB
     - 1.0179
     - 1
     - 1.0332
     - 1
     - 1
     - 1.0357
   * - DC gain (``tuned.dc_gain_db``)
     - -6.5 to -5.5 dB
     - -6.2496
     - -6.2997
     - -6.2318
     - -6.3494
     - -6.3806
     - -6.2152
   * - Supply rejection (``tuned.psrr_db``)
     - at least 30 dB
     - 38.106
     - 33.416
     - 35.764
     - 34.337
     - 35.106
     - 35.937
   * - THD, 200 mV peak, 200 kHz (``tuned.thd_db``)
     - at most -40 dB
     - -55.108
     - -54.504
     - -61.748
     - -49.32
     - -48.956
     - -60.574
   * - Settling to 1 % (``tuned.settle_us``)
     - at most 5 us
     - 2.4083
     - 2.4333
     - 2.3974
     - 2.4384
     - 2.4392
     - 2.4034
   * - Output noise, stretch (``tuned.noise_uvrms``)
     - at most 400 uVrms
     - **440.48**
     - **577.76**
     - **488.37**
     - **521.39**
     - **515.33**
     - **493.8**

The ota_headroom run at fast_cold_low found its operating point only through ngspice's transient fallback. Its saturation margin (10.769 mV) is the smallest of the six.

Each run of the script writes every figure that the benches print to its output and to build/crossings/results.csv. That file and build/crossings/tree.diff are written anew by each run, so after the runs below they hold the last ota run only.

Misses
------

The runs left 17 figures out of their rows, and every bench simulated at every crossing:

- OTA excess phase (``ota.phase_deg``) is outside -0.3 to 0.3 degrees at five of the six crossings. With the phase trims set to centre the spread over the corners it reads -0.26189 at slow_cold_high, 0.33172 at fast_hot_low, 0.37202 at slow_hot_high, -0.37142 at fast_cold_low, -0.4702 at slow_fast_passives and 0.48247 at fast_slow_passives. The worst drive is ``inp`` alone at slow_cold_high and fast_hot_low and ``inn`` alone at the other four crossings. The two crossings with passives against the transistors are the worst, because the trim MIMs then move against the MOS capacitance they cancel.
- OTA Gm balance (``ota.gm_ratio_pct``) is outside -0.5 to 0.5 % at all six crossings. It reads -1.4013 at slow_cold_high, -1.4867 at fast_hot_low, -1.2256 at slow_hot_high, -1.7569 at fast_cold_low, -1.9691 at slow_fast_passives and -1.126 at fast_slow_passives.
- Output noise (``tuned.noise_uvrms``), a stretch row, is above 400 uVrms at all six crossings. It reads 440.48 at slow_cold_high, 577.76 at fast_hot_low, 488.37 at slow_hot_high, 521.39 at fast_cold_low, 515.33 at slow_fast_passives and 493.8 at fast_slow_passives.

The runs that made this record
------------------------------

The first two runs were made on the working tree over commit a664c7d. ``make crossings`` ran the ota, lshift, supply and tuned benches in 32 runs and 1347 s of wall time, two runs at a time. The script listed no local changes for it. It exited with an error because one run failed to simulate. ``python3 benches/crossings.py --bench ota_headroom`` then made the six ota_headroom runs in 99 s, none of which failed. Its copy of the tree had local changes to the Makefile, README.md, benches/crossings.py, layout/rules.py, signoff/winc_core.toml and tests/test_rules.py.

After the tester's decks moved to the KLU solver (commit b5f2211), ``python3 benches/crossings.py --bench tuned --crossing fast_cold_low`` ran the tuned bench again at that crossing on commit 6f8cf7f (164 s). The tuning itself then completed, and the bench stopped one step later: the operating point of the AC and noise run (measure/ac), which keeps the sparse solver because KLU breaks .noise, failed with "Warning: source stepping failed". The tuned bench therefore still has no figures at fast_cold_low.

After the phase trims were set to centre the spread over the corners (xcn 6.225 um, xcp 5.45 um), ``python3 benches/crossings.py --bench ota --check`` ran the ota bench again at the six crossings and both reference crossings on commit d934df8, in 30 s with no local changes. Both references gave signoff's 17 figures. The excess phase row of the table is from that run. The other OTA figures of the table come from DC runs, which the trims do not enter, and the new run gave each of them again to every printed digit.

The tuned bench then took one operating point for its AC, noise, step and tone runs from a KLU ``op`` run at the tuned VC, given to each of them as ``.nodeset`` lines, and its step and tone runs moved to KLU (commit d83eb8d). A first try with the nodesets on the AC and noise run alone (working tree over 5b01d65, 92 s) passed measure/ac and stopped in the step run (measure/step), whose operating point failed in the same way. ``python3 benches/crossings.py --bench tuned --crossing fast_cold_low`` on the working tree over 5b01d65 with the change to winc/measure.py that commit d83eb8d took unchanged then ran the whole bench at fast_cold_low in 101 s. The tuned figures at fast_cold_low are from that run; the tuned figures at the other five crossings are still those of the ``make crossings`` run on a664c7d, before the phase trims were centred and before the operating point changed. ``signoff sim signoff/winc.toml tuned --corner tt`` on the same tree gave the same figures as the tt run before the change, to the digits that run was noted with (edge 1.0049 MHz, DC gain -6.273 dB, supply rejection 36.19 dB, THD -54.85 dB, noise 503.9 uVrms, settling 2.417 us).

The tab that joins xcn to inn was then moved by 2.5 nm onto the drawing grid; the crossings were not run again for that change, after which the ota bench at tt gave the same excess phase (0.022477 degrees).
