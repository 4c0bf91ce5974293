Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run that showed them.

OTA excess phase from the side A source node
--------------------------------------------

The plan's phase budget took only the fold, source and midpoint poles. Scratch AC runs of one OTA showed about 1.6 degrees of lead when only ``inn`` moves and about 1 degree of lag when only ``inp`` moves, because the capacitance at side A's source reaches the output through the pair. Symmetric drive hides it, and in the ladder no OTA is driven symmetrically.

Fix: two small MIM capacitors from ``inn`` and ``inp`` into the source of the sink cascode cancel both terms. They are not placed on the fold node, which follows VDD. The ota bench now reports the worst of ``inp``-only, ``inn``-only and symmetric drive as ``phase_deg`` (within 0.17 degrees at every corner, ``signoff sim`` of bench ota).

Pair current falling with VC
----------------------------

Ig flows into the degeneration midpoint and half of it leaves through each pair source. With fixed 9.3 uA tails the pair current would fall as VC raises Ig. Fix: each tail is 9.3 uA plus a matched Ig/2 sink, so the pair carries 9.3 uA at every VC and no current is added at the fold node.

Floating substrate node of the analog pad
-----------------------------------------

The first system and supply decks failed their operating point and fell back to a transient one, with a singular matrix at ``xpad.xnclamp.sub!``. The kit's IO cells tie their resistor bodies to ``sub!``, which floats unless the deck ties it. Fix: every deck with the pad declares ``.global sub!`` and ties it to ground.

Synthesised logic stalling the transient
----------------------------------------

The system bench stopped with "timestep too small" (1.25e-20 s) at a clock edge at 105.5 us, on nodes of winc_ctrl and of the gm_sel shifter (``signoff sim`` of bench system at tt). A deck with the logic alone failed the same way at clock edges, at times that moved with the clock source and the options but not with the integration method or reltol. The cause was that the synthesised netlist had no capacitance on any net between the kit's cells, which no routed block has. Fix: the netlister adds an estimated wire load to every net (1 fF plus 0.5 fF a pin), the configuration adds ``cshunt=1e-17`` and ``abstol=1e-10`` as convergence aids, and TEST moves 100 ns after a clock edge in the bench. The logic-only deck then ran the whole sequence (116 us) cleanly.

Gm monitor reading through the pad resistor
-------------------------------------------

In the Gm monitor the tester's current passes through the 584 Ohm series resistor of the analog pad cell, and N1 follows TGM through S3. The reading is then about Gm/(1 + 2 Gm R_pad), 0.9 % low, so the tuned VC is about 10 mV high and the edge about 0.9 % high (end-to-end pytest case on the behavioural core). This is inside the 1.5 % tuning-residual share of the edge budget and is not corrected. The strict pytest case stays in as a known miss.

Supply rejection of the first-cut OTA
-------------------------------------

The tuned filter gave 20.3 dB of supply rejection at 1 MHz against 30 dB (``signoff sim`` of bench tuned at tt). The supply response was -36.7 dB at 1 kHz and rose to -27.3 dB at 1 MHz. Each OTA's output current followed VDD by about 36 nS at low frequency, and VDD-following capacitance reached the ladder nodes above 100 kHz. The fold nodes follow VDD, and through the pair's Cgd they coupled the supply onto every filter node. The bias lines took supply ripple through the Cgd of the devices hung on them, and the fold gate replica had its own capacitance to VSS, so vbp lagged VDD.

Fix: the pair drains are cascoded with their gates on the triode gate, which follows the input common mode and not VDD. The cut switches are five times wider, the sink cascode bias is two wide diodes instead of one long one, the fold gate replica shares one cascode on vbnc and drops its mid-supply divider, and a 3.5 fF capacitor from the fold node to VSS cancels what the fold cascode's junction and Cgd put on it. The first attempt at this fix gave 32.5 dB at tt (``signoff sim`` of bench tuned at tt) and brought up the three failures below.

Pair out of saturation behind its cascode
-----------------------------------------

With the pair drains cascoded from the triode gate, the pair's Vds no longer grows with the input. With one input at VCM + 0.3 V and the other at VCM - 0.3 V the pair on the high side left saturation by 25 mV at ss and by 48 mV at ff_cold, and at VCM +- 0.2 V it kept only 89 to 102 mV (``signoff sim`` of bench ota, each corner at its own tuned VC). A cascode four times wider gained 50 mV and added enough junction capacitance to spread the phase trim over corners. Fix: the triode units went from L = 6 um to 7.5 um. Gm then needs about 25 % more overdrive, which lifts the triode gate and the cascode gates with it, so the worst margin is now 138 mV at VCM +- 0.2 V and 28 mV at VCM +- 0.3 V, with a 40 um cascode and the phase trims set again at tt.

Bias resting at zero current
----------------------------

After the rework of the bias the supply bench at tt settled with vbnc at 0.40 V, vbp at VDD and 66 uA of supply current, and VOUT at ground (``signoff sim`` of bench supply at tt). The new cascode of the reference branch takes its gate from vbnc, which that same branch sets, so the bias has a second state with no current. The operating point found the right state and a ramped supply did not. Fix: a tail copy of 5 % that bypasses the cascode always runs the reference. The supply bench then started at all five corners (0.207 to 0.216 mA).

Excess phase with VC held at the typical setting
------------------------------------------------

The ota bench took every corner at the typical part's VC, so Gm was 4.2 uA/V at ss_hot and 7.5 uA/V at ff_cold, and the phase, headroom and output resistance it printed belonged to a state the tester never leaves a part in. Fix: the bench prints Gm at the typical VC for its own row and then moves VC by a secant search until Gm is 6.2 uA/V, and takes every other figure there.

Tuning range at the slow, hot corner
------------------------------------

With the longer triode units each Gm needs about 25 % more Ig, and the tuned bench at ss_hot set VC to 2.75 V for its 6.83 uA/V target, 50 mV under the top of the tester's grid (``signoff sim`` of bench tuned at ss_hot). Mismatch or a low supply would then leave no bracket. Fix: the tuning converter's NMOS went from L = 23 um to 18.4 um, which returns Ig to its old scale. The typical part now tunes at VC = 1.820 V (``signoff sim`` of bench tuned at tt).

System bench stalling in the pad cell
-------------------------------------

The system bench stopped with "timestep too small" at ss_hot 0.31 us into the power-up, on the branch of the pad ring's supply, and at ss at 78.25 us on a node of the gm_sel shifter (``signoff sim`` of bench system at both corners). At ss_hot the stall sat at the same instant with a larger node shunt, a lower gmin, trapezoidal integration and a 1 Ohm supply resistor, and went away only when the pad cell was taken out, so it lies in the kit's pad cell with its ring supply near 0.19 V. A DC sweep of that supply over the pad alone is smooth, so the trouble is in its charges. Fix: the bench holds the pad ring's supply at VDD from the start, as when the chip's IO ring is powered before the macro. With that change the ss deck ran through 80 us, past the point where it had stopped.

Gm unbalanced between the OTA inputs
------------------------------------

The ladder's DC gain sat 0.23 to 0.34 dB below -6.02 dB at every corner. Gm read from inp is 1.29 to 1.97 % below Gm read from inn (bench ota, ``gm_ratio_pct``, all five corners), and the ladder's DC gain is -6.02 dB + 40 log10 of that ratio. The cause is the conductance on side A's source node. Tail A and the Ig/2 sink put a conductance g from sa to ground, and the output is taken from side A only, so Gm from inn is Gt + g and Gm from inp is Gt, where Gt is the degeneration's conductance. With Gt near 7.5 uA/V, g of about 0.1 uA/V gives the 1.4 %. Doubling the tail length alone took the ratio from -1.40 to -0.89 % at tt, which confirmed the cause.

Three attempts were recorded, each with the ota bench at the corner named:

- Ig/2 sinks at 8 um by 16 um instead of 4 um by 8 um: -1.31 % at tt and -1.82 % at ss. The larger drain on sa moved the excess phase by 0.3 degrees, so the change was taken back.
- A cascode over each tail and Ig/2 sink (40 um by 1 um, gate on a fixed source in the experiment): -0.21 % at ss, but the headroom at VCM +- 0.2 V fell to 28 mV against the 100 mV of the headroom rule, because the tail keeps its 0.22 V of Vdsat.
- The same cascode with the whole vbt family at four times the W/L in the same area (80 um by 6 um), to lower the tail's Vdsat: -0.17 % at ss, but the headroom was still 26 mV.

A cascoded tail needs about 0.4 V at sa, which the pair leaves only with a lower input common mode than VCM - 0.2 V at ss allows. The row ``ota_gm_balance`` stays open with its best figure, and the DC gain row is still met with 0.16 dB of margin at ss.

Tuning range at the slow, hot corner
------------------------------------

At ss_hot the highest Gm of the tester's grid was 7.26 uA/V at VC = 2.7 V against a target of 6.83 uA/V, and Gm fell from 2.7 to 2.8 V (``signoff sim`` of bench tuned at ss_hot). The Ig sources were the cause. At the top of the grid the triode gate sits near 2.6 V on a 3.0 V supply, which left the 10 um by 8 um Ig copies at the edge of saturation. Fix: the Ig mirror is 10 um by 2.7 um, the same W/L with a third of the Vdsat. W was kept at 10 um because a 30 um by 8 um copy put enough drain capacitance on the bootstrapped gate to move the excess phase by 0.1 to 0.2 degrees. The tuned bench now prints the highest Gm of its sweep over the target (``gm_range``), 1.11 at ss_hot.

DC supply path at the slow, hot corner
--------------------------------------

Supply rejection at ss_hot was 31.4 dB with only 37.4 dB at 1 kHz, against 47 to 51 dB at 1 kHz at the other corners. A DC probe of each OTA's output current in the tuned filter showed every OTA's offset current moving by 1.3 nA per 100 mV of VDD at ss_hot, against 0.4 nA at tt. The Ig sources run near their compliance at ss_hot, so their current follows VDD, while the copy that sets the Ig/2 sinks had its drain at the 0.9 V of the vbg diode and did not. Fix: that copy now drains through an Ig switch and one triode replica unit, which puts it at the level of the OTAs' Ig inputs. The change of output per volt of VDD fell from 5.1 to 1.7 mV at ss_hot, and supply rejection on the schematic went to 35.1 dB at ss_hot and 36.4 dB at tt (``signoff sim`` of bench tuned).

Output noise filter on the fold line
------------------------------------

The tuned bench's .noise at tt puts 55 % of the output noise power in the fold reference branch (xpfd, xnft and xnfd, 9.6 % each copy), which every OTA's fold source copies, and 3 % in the tail reference. A series element into a capacitor towards VDD only helps where its own 4kT/R current, integrated on the capacitor over the band, stays below the reference's noise. That needs R C^2 above about 2e-14 (for example 1 GOhm into 6 pF).

A subthreshold PMOS with its gate held one diode drop under the reference (a 1/25 to 1/100 copy of a diode fed with 20 nA, 0.2 to 0.7 GOhm) was tried into six 1 pF PMOS capacitors, with a power-on bypass across it. The operating point then failed at ss in every size tried (gmin and source stepping both failed, and ngspice fell back to a transient operating point). A resistor of the same value converged, so the subthreshold device at its gate bias is the cause. The filter was not kept. The stretch row ``output_noise`` stays printed and open. A larger reference branch (the fold reference at four times the fold current) would also lower this share and the supply coupling through vbp, at 37 uA more supply current, and is not built yet.

Output noise of the fold reference
----------------------------------

After the filter on vbp failed, the fold reference branch itself was made larger, at the OTA's current density, in two further recorded attempts. Both were scratch copies of commit d83eb8d with the fold switch replicas, fold diodes, tail copies, sink copies and their switch replicas repeated and the two shared cascodes widened in step. The copies ran the schematic core (winc_core without its layout key), where the MIM arrays sized for the extraction give C1 = 1.89 pF, so the noise reads 537 uVrms at tt against 504 on the extraction. Each figure is from ``signoff sim signoff/winc.toml tuned`` at the corner named:

- Four times the fold current (74.4 uA in the branch): 454 uVrms at tt.
- Eight times (148.8 uA): 403 uVrms at tt, and 470 against 623 uVrms at ff. The supply bench on the same copy read 0.322 mA at tt against 0.210 mA.

The falls fit an output noise power of R + F x 2/N for a branch of N copies, with F the fold branch's share at N = 2: at tt F is 57 % and R leaves 351 uVrms, at ff R leaves 406 uVrms (schematic). Scaled by the extracted core's ratio at each corner, eight copies would give about 378 uVrms at tt and 439 at ff. The most copies that the 0.45 mA supply limit allows at tt is fourteen (about 0.43 mA), which leaves about 414 uVrms at ff on the extraction, so no size of this branch meets 400 uVrms at every corner, nor the 380 uVrms design target. The rest is the OTAs' own devices and the tail reference. The branch stays at two copies: eight would cost half as much again of the macro's supply current for a row that would still miss at the hot corners. The stretch row ``output_noise`` stays printed and open with its best figure.

Phase lead of the drawn OTA
---------------------------

The first drawing of the OTA put 27 fF of wiring on each pair source (sa, sb), 22 fF of it to the vss lines that shielded the two buses from each other. With R = 1/Gm = 161 kOhm that is 1.6 degrees of lead at 1 MHz when inn moves, and the first extracted filter tuned to an edge of 0.973 MHz at tt (``signoff sim`` of bench tuned at tt on the extraction). Fix: sa and sb were rerouted without shields (11 and 12 fF, 0.5 fF between them), the trims were set again on the drawn OTA (xcn 6.27 um, xcp 5.4 um), and the OTA's own bench now simulates the drawn OTA. The trim MIMs move by +-10 % with the capacitor corner while the wiring does not, so the excess phase now spreads from -0.26 to +0.38 degrees over the corners, and the row stays open. The filter's edge and ripple hold at every corner.

Excess phase spread over the capacitor corner
---------------------------------------------

The drawn OTA's excess phase moved from -0.27 degrees (ff_cold) to +0.37 degrees (ss_hot) against the row's +-0.3 degrees (bench ota, all five corners). Scratch copies of the ss, ff, ss_hot and ff_cold runs with the capacitor library at cap_typ read -0.09 to +0.21 degrees, so the spread comes from the trims. Without xcn the phase from inn is -3.4 degrees, and without xcp the phase from inp is +2.7 degrees (scratch runs at tt). Most of it is common mode, because the triode gate ng follows the input common mode. Its charging current is drawn from the midpoint, half of it through side A, and the pair cascodes on ng put their own Cgs and Cgd onto the fold path. The MIM trims therefore cancel about 100 fF of MOS capacitance, and they move by +-10 % with the capacitor corner while that capacitance does not. That is 0.058 degrees per fF at R = 161 kOhm, or +-0.34 degrees.

Two further attempts were recorded, each with the ota bench:

- The cascode gates were moved onto a node fed from ng through 100 MOhm and held by 10 pF to VSS (scratch run at tt). The common-mode part fell from 3.0 to 1.8 degrees, but the pair's Vds would then follow each input at signal frequencies and lose up to 0.4 V of headroom, so it was not kept. An ideal buffer from ng to the cascode gates took 0.65 degrees off the common-mode part, which is the most a follower could give.
- The trims were set to centre the spread instead of zeroing the typical part: xcn went from 6.27 um to 6.225 um and xcp from 5.4 um to 5.45 um. The phase now reads -0.32 to +0.32 degrees over the five corners (bench ota; the same in .ci/run over 6fb4ade), and the phase from inp is within -0.21 to +0.28.

A metal trim would read as corner-free in the extracted netlist only because the extraction has no capacitor corner, while the kit's own parasitic capacitor model follows the same +-10 %, so it was not tried. The row ``ota_excess_phase`` stays open with its best figure. The filter's edge and ripple hold at every corner.

Phase trim tab off the drawing grid
-----------------------------------

With xcn at 6.225 um the Metal5 tab and via stack that join its bottom plate to inn sat at half the side, 2.5 nm off the kit's 5 nm drawing grid, and the core failed the kit's DRC deck on the off-grid rules of Metal2 to Metal5 and Via2 to Via4 in every OTA (``signoff run signoff/winc_core.toml`` in .ci/run over 51f3c9c). The ota bench, which extracts the drawn OTA without DRC, had not shown it. Fix: the layout script puts both tabs on the grid, and the core passes DRC again (``signoff run signoff/winc_core.toml``, and .ci/run over 6fb4ade). The drawn OTA's phase at tt is unchanged at 0.0225 degrees (``signoff sim`` of bench ota at tt).

Supply rejection of the drawn core
----------------------------------

The first extracted filter gave 24.7 dB of supply rejection at 1 MHz at tt against 36.4 dB on the schematic, with the supply response rising 20 dB a decade from 10 kHz. Scratch AC runs of the extracted core with groups of wiring capacitors removed put most of the loss on vbp's 27 fF of wiring to vss: vbp then lags VDD at 1 MHz, and every fold source copies the lag into the ladder. Moving the vbp bus to Metal5 over a vdd strip lowered the extracted capacitance only by 2 fF. Each OTA also carries 24 to 29 nS of supply feedthrough in phase with VDD at 1 MHz (bench ota, ``supply_ns``), which no capacitor on the fold node can cancel. Fix: the fold node capacitor xcf went from 1.5 um to 3.8 um, which cancels the part in quadrature, and a 44 fF MIM from VDD onto VOUT (xcs) cancels the part in phase at the filter's edge. Supply rejection is now 33.6 to 37.7 dB over the five corners (.ci/run over a664c7d).

Operating point on the extracted core
-------------------------------------

On the extracted core the first operating point of the Gm monitor deck failed at ss (gmin and source stepping both failed), and in the 30-sample offset run the C-reference or the Gm-monitor deck failed in two samples. At the bottom of the tester's grid (VC = 1.0 V) Gm is near zero at the slow corners and the ladder's nodes are held only weakly. Fix: the Gm sweep holds VC at the middle of its grid until it starts, and the tester's decks use the KLU solver, which found the operating point in every failing case tried. They run no .noise, which KLU would break. The system bench also stopped at ss with "timestep too small" at 85 us, on the cut shifter's output, with VC at the bottom of the grid in the Gm monitor. With KLU it ran through at ss but stopped at ff_cold at 65 us on a logic output (.ci/run over b5f2211). Scratch runs of the whole deck with KLU and a node shunt of 0.1 fF instead of 0.01 fF ran through at both corners with no failed check, so the system bench uses KLU and the configuration's shunt is 0.1 fF on every node. The tuned bench at the crossing ff, -20 C, 3.0 V (doc/crossings.rst) then completed its tuning and failed the operating point of its AC and noise run, which keeps the sparse solver because KLU breaks .noise, and after that of its step run. The bench now finds the operating point once with a KLU ``op`` run at the tuned VC and gives it to its AC, noise, step and tone runs as ``.nodeset`` lines, and its step and tone runs use KLU (commit d83eb8d). It then ran at that crossing with every row met but the stretch noise row (``python3 benches/crossings.py --bench tuned --crossing fast_cold_low``).

Model's C1 from summed node capacitance
---------------------------------------

The first cut of the model took the C monitor and C reference readings as the sum of the capacitance switched to TGM, with every other node held at ground. It read C1 as 2.025 pF where the extracted core's ramp reads 2.007 pF at tt, so the model tuned 12 mV higher and its edge came out 1.8 % above the extracted core's (scratch run of the model at tt against the tuned bench of .ci/run over 6fb4ade). The ramp into TGM and its 20 pF channel lasts about 4 us, which is long enough for N2 and N3 to follow N1 through the gyrator, and the reading is the slope of the channel voltage, which every conductance on the joined nodes also bends. Fix: the model runs the tester's ramp as a transient of its own equations, with the channel as one more node behind the pad, and reads it with the tester's own slope code. It then reads 2.019 pF (bench model at tt).

Model conductances taken at 1 MHz
---------------------------------

With each OTA's conductances taken from its admittance at 1 MHz, the model's DC gain read -6.39 dB where the extracted core reads -6.27 dB (scratch run at tt). The drawn OTA's Gm from inp and from inn move by about 0.4 % in opposite directions between DC and 1 MHz, so its input balance is -1.44 % at DC and -2.15 % at 1 MHz, and the ladder's DC gain follows the balance at DC. Conductances taken at DC alone moved the edge instead. Fix: the model takes the conductances at 10 Hz and the capacitances at 1 MHz, and adds the change of each conductance from DC to 1 MHz as a term in the square of frequency. At the extracted core's tuned VC the model's edge is then 1.0057 MHz against the core's 1.0049 MHz, and its DC gain -6.277 dB against -6.273 dB (scratch run at tt, VC = 1.818 V).

Operating point of an OTA mismatch sample
-----------------------------------------

In the first ``make mc`` the block bench of mismatch sample 12 failed its operating point: gmin and source stepping both failed and ngspice fell back to a transient operating point, which the runner refuses. Fix: the mismatch deck of the OTA uses the KLU solver, which found it (scratch run of seed 12). The deck runs no .noise.

Even harmonics missing from the model's tones
---------------------------------------------

The first ``make thd`` read -62.7 dB on the model at tt and 200 mV peak, where the extracted core reads -54.85 dB (``make thd`` on commit 3870cd8). The third harmonic agreed within 0.1 dB, and the second was 11 dB low on the model. On the extracted core the second harmonic rose from -60.3 dB at 100 kHz to -55.3 dB at 200 kHz and -46.6 dB at 400 kHz (scratch tone runs at tt), so it comes from a capacitive current. AC runs of the drawn OTA at offset inputs showed it: the phase trims cancel the trans-capacitance from each input only at rest, and it moves by about 75 fF a volt of differential input from inp and 120 fF a volt from inn. Fix: the OTA block reads the trans-capacitance from each input over a 13 by 13 grid of input levels, and the model's tones carry it as a capacitance that follows the inputs. The model then reads -57.1 dB of second harmonic at 200 kHz against the core's -55.3 dB (scratch run at tt), and ``make thd`` reads -56.5 dB of THD against -54.85 dB. The grid takes 338 AC runs, so only ``make thd`` asks for it, and the model bench, which needs no tone, does not.

CI over its time-out in the whole-circuit bench
-----------------------------------------------

CI's run of a clean clone of commit fe61b61 ended in SIGNOFF FAIL after 2979 s on 8 cores: the system bench had not finished within signoff's 30-minute time-out at tt, ss, ff and ff_cold, and only ss_hot finished, in 29 minutes. By the run folders of that run, as CI reported them, the whole of .ci/run took about 320 CPU-minutes: about 150 in the system bench, 108 in the 30 offset samples, 30 in the tuned bench, 20 in the model bench and 15 in the rest. A machine with two cores would need close to three hours. The causes:

- The system bench ran CLK at 4 MHz from 17 us to 136 us, and every clock edge costs ngspice about 40 time points. At tt it took 40781 time points (``signoff sim`` of bench system at tt on a copy of fe61b61 with the bench's time-out raised to 90 minutes, outside CI). The whole circuit with its logic costs about 13 ms a Newton iteration on this machine, and about 4 iterations a time point.
- The tester procedure read Gm at every point of its grid, 22 points at 3.3 V, each held for 5.22 us at a 20 ns step, and the tuned, offset and model benches all run it.
- Each tester deck found its operating point by gmin stepping, 600 to 850 Newton iterations, as many as the transient that follows in a ramp deck.
- Each offset sample ran the whole characterisation after its tuning, where its rows need only the offset and the passband.

Fix, with every locked row, corner, sample count and check kept:

- The system bench (benches/system.py) runs as three ngspice processes, each with the stimulus of benches/system.sp. The first powers the part up, with steps of up to 30 ns. The second starts from the operating point with every supply up and takes the mode sequence, with steps of up to 30 ns. CLK runs at 4 MHz in bursts of six cycles, one in reset once VDDL is up and one from 100 ns after each TEST change, and is held still in between; the logic applies a change on the fifth rising edge. The mode sequence starts 2 us after reset ends, where it started at 65 us after the power-up and the tones, and the return to normal is read 10 us after TEST returns to 00, where it was read after 20 us, which is the stricter reading of that check. The third process starts like the second and reads the tones at the 10 ns step over one period of 100 kHz, 5 us after they start.
- The tester procedure reads Gm in a coarse pass over every fourth grid point and the top one, then the two neighbours of the estimate, and steps outwards one point at a time only where those do not bracket the target (``tester.search``, with pytest cases). A tester that knows where the part tunes leaves out the coarse pass: the offset bench starts from the typical part's 1.82 V, and the model bench starts the extracted core from the model's VC. The Gm sweeps step at up to 50 ns instead of 20 ns, which reads Gm about 0.02 % lower, and the ramps at up to 100 ns, with no 2 ns print step.
- One operating point of each part, found by gmin stepping, starts its later runs as .nodeset lines, which do not move it.
- Each offset sample runs one deck after its tuning, for its offset and its passband, where it ran the whole characterisation.

The figures before and after are in doc/records.rst (section Benches made cheaper for CI: figures before and after), and README records the CPU time of .ci/run.

Tried and not kept: one ramp deck for both C ramps in turn read C1 0.117 % high, more as the time cut from the ramps grew, so the ramps stay two decks (scratch runs at tt). In the mode sequence, ngspice stops with "timestep too small" at a clock or TEST edge at some corners, on a logic or level-shifter node or in the pad cell's ESD diode, most often at the second and third clock edges after TEST goes from 01 to 10 at ss and ff_cold, and at the last burst at ff. Steps of up to 40, 50 and 100 ns, the sparse solver, steps of up to 20 ns alone, bursts of five and of eight cycles, a larger gmin, a 1 TOhm shunt on every node, a pivot threshold of 0.1, a later last TEST change and clock edges of 0.2 ns each moved the stops but left at least one corner stopped (scratch runs of the bench at the five corners). ngspice's own current tolerance of 1 pA, in place of the configuration's 100 pA, is kept, because the logic and level shifters hold their states on currents under 100 pA. Where the mode sequence still stops, the bench runs it once more with steps of up to 20 ns and prints which attempt it read (``sequence_attempt``); when that stops too, the bench fails. In the runs of the bench at each corner on the working tree, and again in .ci/run over commit 1fb6e14, the first attempt ran through at tt, ss_hot and ff_cold and the second at ss and ff. With it .ci/run used 104.4 CPU-minutes, 14 more than the aim of 90 (README, section CI time); the first attempts that stopped cost about 8 of them.

Tone amplitude read with the DC level leaking in
------------------------------------------------

The system bench read its 100 kHz and 4 MHz tones by correlating VOUT with a sine and a cosine over an even grid from the first to the last time point inside 35 to 55 us, both ends included. The window then held a little more or less than whole periods, depending on where the time points fell, and the 1.65 V DC level of VOUT leaked into both readings. The 4 MHz tone is about 1 % of the 100 kHz one at the output, so a leak of a few parts in 10^5 of the DC level is enough to move it by a large share. On the same record of fe61b61's deck (``signoff sim`` of bench system with the time-out raised, outside CI) the old reading gave a gain of -6.630 dB and a rejection of 36.64 dB at tt, and -6.414 dB and 30.23 dB at ff_cold, where the same samples read over whole periods give -6.357 dB and 39.88 dB at tt, and -6.250 dB and 31.73 dB at ff_cold. Both checks passed either way, but the figures meant little, and any change of time step moved them. Fix: winc/measure.py reads a tone over a window that holds a whole number of its periods, given by its start and stop and not by the time points, resampled evenly without the end point (``tone_amplitude``, with pytest cases). The bench's window holds one period of 100 kHz and 40 of 4 MHz, so the DC level and the other tone add nothing. With it, scratch runs at tt of fe61b61's deck with the clock in bursts read 43.56 dB of rejection with a 50 ns step against 39.94 dB with the 10 ns step, because the integration damps the 4 MHz tone, so the tones keep their 10 ns step.
