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

The benches are ota, lshift and supply (decks) and tuned (a command bench). ota and lshift simulate the schematics of winc_ota, winc_bias, winc_lshift and winc_tgate. supply and tuned place winc_core, so they simulate Magic's extraction of the drawn core (build/layout/winc_core.gds).

How the runs are made
---------------------

``make crossings`` runs ``python3 benches/crossings.py --check``. It starts two runs at a time, each with one ngspice thread and its own folder build/crossings/BENCH.CROSSING/. The circuits and the layout can change while the runs go on, so the script first copies the working tree (tracked and untracked files, and the drawn core's GDS) to build/crossings/tree/ and runs every bench from that copy. The local changes against the commit are kept in build/crossings/tree.diff.

The first four crossings are locked corners with another supply. Each is run from the copy as::

   signoff sim signoff/winc.toml BENCH --corner ss --at vdd=3.6 -j 1 --out build/crossings/BENCH.slow_cold_high/signoff
   signoff sim signoff/winc.toml BENCH --corner ff --at vdd=3.0 -j 1 --out build/crossings/BENCH.fast_hot_low/signoff
   signoff sim signoff/winc.toml BENCH --corner ss_hot --at vdd=3.6 -j 1 --out build/crossings/BENCH.slow_hot_high/signoff
   signoff sim signoff/winc.toml BENCH --corner ff_cold --at vdd=3.0 -j 1 --out build/crossings/BENCH.fast_cold_low/signoff

No locked corner has the passive corner of the last two crossings, so they run outside signoff. For each bench the script takes what signoff wrote for the same bench at the crossing with the same MOS corner and temperature (slow_cold_high for slow_fast_passives, fast_hot_low for fast_slow_passives): the cells netlist (cells.spice, with the extracted core where the bench places it), the start-up file (.spiceinit, which loads the kit's OSDI models) and, for a deck, the assembled deck (run.sp). Only the header lines are written anew, in signoff's form: the kit's model sections for the MOS corner and the passives, ``.option seed=1`` with the ``[spice]`` options of signoff/winc.toml, ``.temp``, ``.param vdd`` and ``.param vddl``. For slow_fast_passives the header is::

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

A deck then runs as ``ngspice -b run.sp`` in its folder. The tuned bench runs ``python3 benches/tuned.py`` from the copy with the environment that signoff gives a command bench (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD``, ``SIGNOFF_VDDL`` and the others), so winc/ngspice.py reads the new header and the same cells. A log voids the run on the same error lines that signoff uses, and a deck must also have run at the crossing's temperature.

With ``--check`` the script also runs both reference crossings outside signoff in this way. In this run all eight such runs (four benches at two crossings) gave signoff's figures to every printed digit.

Results
-------

The limits are the rows of signoff/winc.limits.toml and signoff/winc.toml. A figure in bold misses its row. The Gm at the fixed typical VC and the supply current are held at tt only, so they are given for information. "failed" means that the bench did not simulate (see below).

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
     - 0.273
     - 0.049
     - 0.126
     - 0.277
     - 0.436
     - 0.059
   * - OTA excess phase at 1 MHz (``ota.phase_deg``)
     - +- 0.3 deg
     - -0.250
     - 0.267
     - **0.302**
     - -0.267
     - **-0.332**
     - **0.380**
   * - OTA output resistance (``ota.rout_mohm``)
     - at least 100 MOhm
     - 828
     - 432
     - 734
     - 662
     - 733
     - 485
   * - OTA headroom at VCM +- 0.2 V (``ota.headroom_mv``)
     - at least 100 mV
     - 197
     - 144
     - 239
     - 137
     - 176
     - 146
   * - OTA saturation at VCM +- 0.3 V (``ota.saturation_margin_mv``)
     - at least 0 mV
     - 78.0
     - 135.5
     - 230.4
     - 10.8
     - 57.9
     - 138.0
   * - OTA Gm balance of the inputs (``ota.gm_ratio_pct``)
     - +- 0.5 %
     - **-1.39**
     - **-1.47**
     - **-1.21**
     - **-1.75**
     - **-1.96**
     - **-1.12**
   * - OTA Gm at the typical VC (``ota.gm_uav``), information
     - 5.9 to 6.5 uA/V at tt
     - 6.58
     - 5.60
     - 4.60
     - 8.23
     - 6.61
     - 5.61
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
     - 0.210
     - 0.210
     - 0.207
     - 0.215
     - 0.209
     - 0.210
   * - Tuning range (``tuned.gm_range``)
     - at least 1.10
     - 2.00
     - 1.57
     - 1.30
     - failed
     - failed
     - 1.50
   * - Passband edge after tuning (``tuned.edge_mhz``)
     - 0.95 to 1.05 MHz
     - 0.986
     - 0.957
     - 0.989
     - failed
     - failed
     - 0.986
   * - Passband edge, VOUT load 0.05 pF
     - 0.95 to 1.05 MHz
     - 0.991
     - 0.962
     - 0.993
     - failed
     - failed
     - 0.991
   * - Passband edge, VOUT load 0.15 pF
     - 0.95 to 1.05 MHz
     - 0.981
     - 0.951
     - 0.984
     - failed
     - failed
     - 0.981
   * - Ripple (``tuned.ripple_db``)
     - at most 1.3 dB
     - 1.03
     - 1.05
     - 1.03
     - failed
     - failed
     - 1.03
   * - DC gain (``tuned.dc_gain_db``)
     - -6.5 to -5.5 dB
     - -6.25
     - -6.30
     - -6.23
     - failed
     - failed
     - -6.22
   * - Supply rejection (``tuned.psrr_db``)
     - at least 30 dB
     - **25.7**
     - **23.6**
     - **25.6**
     - failed
     - failed
     - **25.5**
   * - THD, 200 mV peak, 200 kHz (``tuned.thd_db``)
     - at most -40 dB
     - -54.7
     - -54.2
     - -61.3
     - failed
     - failed
     - -60.2
   * - Settling to 1 % (``tuned.settle_us``)
     - at most 5 us
     - 2.41
     - 2.43
     - 2.40
     - failed
     - failed
     - 2.41
   * - Output noise, stretch (``tuned.noise_uvrms``)
     - at most 400 uVrms
     - **441**
     - **577**
     - **488**
     - failed
     - failed
     - **494**

Every figure that each bench prints is in the script's output and in build/crossings/results.csv.

Misses
------

- OTA excess phase misses +- 0.3 degrees at three crossings: 0.302 degrees at slow_hot_high, -0.332 degrees at slow_fast_passives and 0.380 degrees at fast_slow_passives. In each case the worst drive is ``inn`` alone (``phase_inn_deg``). Against the locked corner with the same transistors, temperature and supply, the passive corner moves each single-input phase by 0.43 to 0.50 degrees and turns its sign. With ``inn`` alone it goes from 0.161 degrees at ss to -0.332 degrees at slow_fast_passives, and from -0.119 degrees at ff to 0.380 degrees at fast_slow_passives. At slow_hot_high the higher supply adds 0.05 degrees to the 0.248 degrees of ss_hot.
- OTA Gm balance misses +- 0.5 % at every crossing, from -1.12 % to -1.96 %. Run on the same copy with ``signoff sim signoff/winc.toml ota --corner tt,ss,ff_cold,ss_hot,ff``, it misses at every locked corner too (-1.43 % at tt), so this miss is not caused by the crossings.
- Supply rejection misses 30 dB at each crossing where the tuned bench ran, from 23.6 to 25.7 dB. On the same copy ``signoff sim signoff/winc.toml tuned --corner tt`` gives 24.7 dB, so the extracted core misses this row at tt as well.
- Output noise, a stretch row, reads 441 to 577 uVrms against 400 uVrms, like the locked corners.
- The tuned bench did not simulate at fast_cold_low. The tester's C-reference ramp failed its operating point. Gmin and source stepping failed, then ngspice's transient operating point stopped with "timestep too small" (build/crossings/tuned.fast_cold_low/signoff/spec/tuned/ff_cold_vdd_3.0/tune/c_reference/ngspice.log). At the locked ff_cold corner (3.6 V) on the same copy the bench runs.
- The tuned bench did not simulate at slow_fast_passives. The Gm-monitor sweep found its operating point only through ngspice's transient fallback after source stepping failed, and the project's ngspice runner voids such a run (build/crossings/tuned.slow_fast_passives/tune/gm_monitor/ngspice.log). The locked ss corner fails the same way on the same copy (``signoff sim signoff/winc.toml tuned --corner ss``), so this failure does not come from the passive corner.

Two figures hold with little margin. The passband edge with the 0.15 pF load is 0.951 MHz at fast_hot_low. The OTA saturation margin is 10.8 mV at fast_cold_low, where the ota deck's operating point also came through the transient fallback, as the deck's comment describes for ff_cold.

The run that made this record
-----------------------------

``make crossings`` on the working tree over commit 72067c9, with local changes to benches/ota.sp (the supply feedthrough figure ``supply_ff``), the Makefile and benches/crossings.py. It made 32 runs in 1131 s of wall time with two runs at a time, and exited with an error because two runs failed to simulate.
