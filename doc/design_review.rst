Design review
=============

The plan was reviewed before circuit work against the specification alone, by working concrete cases through it by hand and with small numerical models of the ladder. Nothing was simulated in the review itself, so each row names the bench or test that confirms the fix. A second reading of the plan added the last row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the triode gate on VC, the channel follows the input common mode and Gm moves about 1.3 per volt of it. THD is about -27 dB at tt, 200 mV peak, 200 kHz.
     - blocker
     - The triode device is split in two halves and its gate is held a fixed overdrive above their midpoint by a replica fed with Ig. VC sets Ig through the tuning converter.
     - ``ota.gm_cm_pct`` at every corner; ``tuned.thd_db`` at every corner
   * - 2
     - At ss, 3.0 V, -20 C the tail has 0.38 to 0.49 V at rest and falls into triode at the input trough.
     - blocker
     - Pair in moderate inversion, long tails with Vdsat of 0.15 V at most, and a headroom rule at VCM +- 0.2 V and +- 0.3 V.
     - ``ota.headroom_mv`` at ss; ``tuned.thd_db`` at ss
   * - 3
     - A mirror in the signal path puts a 14 MHz pole behind half the signal. The edge moves to 1.07 MHz with 2.1 dB ripple.
     - blocker
     - Single-sided folded output with no mirror, and an excess-phase budget of +- 0.3 degrees per OTA.
     - ``ota.phase_deg`` at every corner; ``tuned.edge_mhz`` and ``tuned.ripple_db``
   * - 4
     - The offset budget summed exactly to the 75 mV limit, and the offset bench held VC at a nominal value.
     - major
     - Targets of 10 mV mean and 16 mV sigma, and every sample is tuned by the tester's Gm search before VOUT is read.
     - ``offset.vos_mv`` (30 samples); a 200-sample make target later
   * - 5
     - The VOUT load was undefined, and 0.25 pF moves the edge by 2.7 %.
     - major
     - Load specified as 0.10 +- 0.05 pF. C3 is sized for 0.10 pF.
     - ``tuned.edge_min_load_mhz`` and ``tuned.edge_max_load_mhz``
   * - 6
     - With VDD up and VDDL off, every cross-coupled shifter settles by mismatch, and seven of eight states are not normal mode.
     - major
     - Each shifter holds its true output low from the VDD domain while VDDL is off.
     - ``system.startup_errors`` at every corner; ``lshift.errors``
   * - 7
     - In the Gm monitor N1 is held only by the gyrator and OTA5, so its level and the Gm reading drift, and the grid's low end follows another law.
     - major
     - S3 also closes in mode 01. The tester waits 10 C1/Gm after each VC step, drops points under 10 % of the target and interpolates only inside a bracket.
     - Gm-monitor checks of ``system`` at the nominal and the lowest grid VC; pytest case with a grid starting below turn-on
   * - 8
     - The C-monitor check took the pad's 0.3 pF as part of C1.
     - major
     - The check compares C(10) - C(11) with the corner's expected C1 within +- 15 %.
     - C-monitor check of ``system`` at every corner, ss and ss_hot among them
   * - 9
     - A whole-circuit transient with CLK at 50 MHz takes 15 to 20 minutes a corner.
     - minor
     - The system bench runs CLK at 4 MHz. Timing at 50 MHz belongs to the logic's flow.
     - CI time of one full run, printed by ``.ci/run``
   * - 10
     - Capacitive coupling from VDD-following nodes onto N1 to N3 leaves 33 to 36 dB of supply rejection.
     - minor
     - Design target 34 dB, and VDD-following capacitance onto each node kept under 15 fF.
     - ``tuned.psrr_db`` at every corner
   * - 11
     - The level shifters were never simulated at their worst supply pair. A slow part at -20 C with VDDL at 1.08 V and VDD at 3.6 V gives the input NMOS under 0.3 V of overdrive against the strongest PMOS, and a shifter that sticks there leaves gm_sel low so the part cannot be tuned.
     - major
     - The shifter is sized for that pair and has its own bench, with both transitions, the VDDL-off default and real switch loads.
     - ``lshift.errors`` at ss with VDD at 3.6 V (project row ``lshift_worst_supply``)

Review of the first landing
---------------------------

A review of the first landing found the first six cases below, each in a run of that landing, a CI run of a later commit found the seventh, and a simulation of the control logic's RTL found the eighth. They were fixed before the core was drawn, except where the row says otherwise, and the figures in the last column come from the extracted core unless the bench is ota_headroom.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gm read from inp is 1.3 to 1.9 % below Gm read from inn, so the DC gain sits 0.23 to 0.34 dB under -6.02 dB, 0.16 dB from the limit at ss.
     - major
     - None kept. The cause is the conductance of tail A and the Ig/2 sink on side A's source. Three recorded attempts (longer Ig/2 sinks, a cascoded tail, a cascoded tail at four times the W/L) either barely moved the ratio or left the tail with under 30 mV of headroom at ss (doc/failures.rst).
     - ``ota.gm_ratio_pct`` (project row ``ota_gm_balance``, open); ``tuned.dc_gain_db`` at every corner
   * - 2
     - At ss_hot the highest Gm of the grid is 6 % above the target, and Gm falls at the top of the grid.
     - major
     - The Ig copies ran out of compliance under the bootstrapped gate. They are now 10 um by 2.7 um, with the same W/L and a third of the Vdsat.
     - ``tuned.gm_range`` (project row ``tuning_range``, at least 1.10)
   * - 3
     - 64 % of the output noise power is in winc_bias, 55 % in the fold reference branch that all five OTAs copy.
     - minor (stretch row)
     - None kept. A filter on vbp was tried and not kept, because its subthreshold series element stopped the operating point from converging at ss. The fold reference at four and at eight times its current (scratch runs on the schematic core) showed that no size of it within the 0.45 mA supply limit reaches 400 uVrms at ff (doc/failures.rst).
     - ``tuned.noise_uvrms`` (stretch row, open)
   * - 4
     - Supply rejection is 31.4 dB at ss_hot with a DC path (37.4 dB at 1 kHz), and the layout will add coupling onto N1 to N3.
     - major
     - The copy of Ig that sets the Ig/2 sinks now drains at the level of the OTAs' Ig inputs, so the sinks follow Ig when VDD moves. On the extracted core the fold node capacitor xcf and a 44 fF capacitor from VDD onto VOUT are sized on the supply response at 1 MHz.
     - ``tuned.psrr_db`` at every corner
   * - 5
     - Four devices of winc_bias were written with m=2, which shares one mismatch draw between two devices that the layout draws apart.
     - minor
     - Each is two instances.
     - offset bench (30 samples); lvs of the core
   * - 6
     - The ota bench sank the four spare Ig copies at 1.9 V, under the 2.1 to 2.25 V of the bootstrapped gate.
     - minor
     - They are sunk at the DC level of the device's own Ig input, and held quiet in AC.
     - bench ota
   * - 7
     - CI's run of commit fe61b61 ended in SIGNOFF FAIL: the system bench did not finish within signoff's 30-minute time-out at four corners, and the whole of .ci/run took about 320 CPU-minutes, close to three hours on a machine with two cores (doc/failures.rst, section CI over its time-out in the whole-circuit bench).
     - major
     - The system bench clocks the logic in short bursts, in three ngspice runs (power-up, mode sequence, and the tones at the 10 ns step); the tester procedure reads Gm over a coarse and a fine pass instead of the whole grid and starts its runs from one operating point; each offset sample runs one deck after its tuning. Every row, corner, sample count and check is kept.
     - The CPU time and each configuration's wall time that .ci/run prints, recorded in README from the final run; the figures before and after in doc/records.rst
   * - 8
     - With RST_N high at power-up, a select that starts high with mode 00 stays high while TEST is 00.
     - minor
     - RST_N is held low until VDDL is up (datasheet, section Modes).
     - None. The system bench follows the rule.
