winc datasheet
==============

winc is a hard macro in IHP SG13G2: a third-order Chebyshev Gm-C low-pass filter with a 1.0 MHz
passband edge and 1.0 dB of ripple, meant to sit ahead of the ADC of a wearable bioimpedance chip.
It is a leapfrog form of the doubly terminated LC ladder, built from five identical OTAs and three
MIM node capacitors. The filter runs from one 3.0 to 3.6 V supply, and its mode logic runs on the
1.2 V core supply.

The passband edge is set on the tester. In two test states the test pin TGM reads OTA1's
transconductance against the tuning voltage VC and the total capacitance of node 1, so the tester
sets C1/Gm itself, with every parasitic on node 1 included. The chip then holds VC at the value
found.

Design
------

::

                S1
    VIN ─►[OTA1]─o──┬── N1 ─►[OTA2]──┬── N2 ─►[OTA4]──┬── N3 ─► VOUT
            │       │                 │                 │
            │ S2    C1     N1 ◄─[OTA3]◄┘ C2             C3   [OTA5] terminates N3
            └─o─ TGM ─o─ N1
                     S3

- OTA1 and OTA5 are the source and load terminations. OTA2 and OTA3 form the gyrator that stands
  for the ladder's inductor, and OTA4 feeds node 3. At DC the gyrator ties N1 to N3, so the gain
  is Gm1/(Gm1 + Gm5), nominally -6.0 dB.
- Each OTA degenerates its NMOS input pair with two triode halves. Their common gate is held a
  fixed overdrive above their midpoint by a diode-connected replica fed with the tuning current Ig,
  which VC sets. Gm therefore follows VC alone and not the input common mode, which carries signal
  in a single-ended ladder.
- The output of each OTA is taken from one side through a folded cascode, so no mirror pole sits in
  the signal path.
- C1, C2 and C3 are totals. Each MIM array is sized so that the node, with its OTAs, switches,
  wiring and (on N3) the VOUT load, adds up to its ladder value.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 50

   * - Pin
     - Direction
     - Domain
     - Use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - Analog supply and ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - Logic supply, shared with the chip's core
   * - VIN
     - input
     - analog
     - Filter input, biased at VCM by the previous stage
   * - VOUT
     - output
     - analog
     - Node N3, high impedance. The load is the ADC driver's input, 0.10 ± 0.05 pF, with no resistive
       load.
   * - VCM
     - input
     - analog
     - Signal reference at VDD/2. It drives gates only.
   * - VC
     - input
     - analog
     - Tuning voltage from the chip's DAC. It drives gates only.
   * - IREF
     - input
     - analog
     - 9.3 uA flowing into the pin
   * - TGM
     - in/out
     - analog
     - Test pin, bonded to the kit's analog pad cell
   * - TEST[1:0]
     - input
     - VDDL
     - Test state, asynchronous to CLK
   * - CLK
     - input
     - VDDL
     - Control clock, at most 50 MHz
   * - RST_N
     - input
     - VDDL
     - Asynchronous reset, active low, selects normal mode. It must be held low until VDDL is up.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 10 10 22

   * - TEST
     - Mode
     - S1
     - S2
     - S3
     - OTA1 and OTA3
   * - 00
     - Normal
     - on
     - off
     - off
     - biased
   * - 01
     - Gm monitor
     - off
     - on
     - on
     - biased
   * - 10
     - C monitor
     - on
     - off
     - on
     - bias cut, outputs float
   * - 11
     - C reference
     - on
     - off
     - off
     - bias cut, outputs float

In the Gm monitor S3 ties N1 to TGM as well, so the tester holds both OTA1's output and its negative
input at VCM. OTA3's current also flows into TGM, but it does not depend on VIN and drops out of the
difference that the tester reads.

winc_ctrl synchronises TEST with two flip-flops. On any change of state it first sets the cut line
to its new value and holds gm_sel and cap_sel low for two clock cycles, which opens S2 and S3, and
then applies the new state. The new state is therefore complete on the fifth rising edge of CLK
after TEST changes, and every timing in the procedure below counts from that edge. RST_N low
forces normal mode at once. Every level shifter holds its true output low while VDDL is off, so the
switches stay in normal mode until VDDL is up. The flip-flops then start in any state, and a select
that starts high stays high while TEST is 00, so RST_N must be held low until VDDL is up. With that,
the macro powers up in normal mode in either supply order.

Tuning procedure
----------------

The procedure is the same code that our benches run (winc/tester.py), and the steps below give its
constants. The tester channel on TGM can force a voltage through a switch and force a current.

1. **C reference (TEST = 11).** The channel holds TGM at VCM for about 1 us, then opens and forces
   1 uA into TGM. The first 20 mV of the ramp above the precharge level are skipped, because the
   release leaves a small step across the pad's series resistor. The slope of a least-squares line
   through the next 200 mV gives C(11) = 1 uA / slope, which is the pad, the channel and the open
   switches.
2. **C monitor (TEST = 10).** The same ramp gives C(10), which adds node 1 to the same pad and
   channel. C1 = C(10) - C(11), so the pad and the tester's own capacitance drop out.
3. **Target.** Gm target = 2π × 1 MHz × C1 / 2.024, where 2.024 is the normalised C1 of the 1.0 dB
   ladder.
4. **Gm monitor (TEST = 01).** The channel holds TGM at VCM. VC takes points of a grid from 1.0 V
   to VDD - 0.2 V in 0.1 V steps. After each VC step the tester waits 10 C1/Gm at the target,
   which is 3.22 us whatever C1 is. VIN then steps to VCM + 50 mV for 1 us and to VCM - 50 mV for
   1 us, and I(TGM) is averaged over the second half of each step. The reading is
   Gm = (I+ - I-) / 100 mV, with I(TGM) taken as the current out of the pad into the tester.
   The grid is searched in passes, each one sweep:

   - a coarse pass over every fourth grid point from the bottom and the top point, in either
     order, which gives a first estimate of VC by the rule of step 5;
   - a fine pass over the two neighbouring grid points around that estimate;
   - where those two do not bracket the target, one more point outwards, one pass each, until two
     neighbouring points do.

   Where Gm rises with VC, the bracket is therefore the one that a reading at every grid point
   would give. At 3.3 V the typical part takes two sweeps over 8 of the 22 points (``signoff sim``
   of bench tuned at tt). A tester that knows where the parts of a lot tune, for example from the
   typical part, can take that VC as the estimate and leave out the coarse pass.
5. **Tuned VC.** Readings under 10 % of the target are dropped, so the grid may start below
   turn-on. VC is interpolated linearly between the two neighbouring grid points whose readings
   bracket the target. The procedure stops with an error, and never clamps, in these cases:

   - fewer than two readings above the 10 % floor,
   - the target above every reading or below every reading kept,
   - Gm falling through the target between two neighbouring points,
   - a reading below -10 % of the target, which means the current is read with the wrong sign.

6. **Normal mode (TEST = 00)** at the tuned VC.

Each VC point takes 5.22 us. The coarse pass reads 6 points at VDD = 3.0 V (19 grid points) and 7 at
3.3 V (22) and at 3.6 V (25), and the fine pass 2 more, so the search takes about 45 to 50 us
where a reading at every grid point would take 100 to 130 us. Our benches take a 20 pF tester
channel, on which the 220 mV ramp takes about 5 us, and record 8 us of it after the release. The
8 us record holds the ramp for up to about 36 pF at TGM, so a tester with a larger channel must
record longer.

Note that the Gm monitor current passes through the series resistor of the analog pad cell
(584 Ohm), and N1 follows TGM through S3. The Gm reading is therefore about 0.9 % low, so the tuned
VC is slightly high and the edge about 0.9 % high. This lies inside the tuning share of the edge
budget and is not corrected. The pad's capacitance does not enter the result, because the C
reference reading removes it.

Operating conditions
--------------------

The supply runs from 3.0 to 3.6 V, the logic supply from 1.08 to 1.32 V and the temperature from
-20 to 85 C, and the filter is tuned at each condition. Every figure in the electrical table is
taken at the five corners below, or at the typical one where its row says so. The slow and fast
corners take the kit's worst-case and best-case resistor, capacitor and HBT models.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 12 12 14

   * - Corner
     - MOS
     - Temperature
     - VDD
     - VDDL
     - Passives
   * - tt
     - typical
     - 27 C
     - 3.3 V
     - 1.2 V
     - typical
   * - ss
     - slow
     - -20 C
     - 3.0 V
     - 1.08 V
     - wcs
   * - ff
     - fast
     - 85 C
     - 3.6 V
     - 1.32 V
     - bcs
   * - ss_hot
     - slow
     - 85 C
     - 3.0 V
     - 1.08 V
     - wcs
   * - ff_cold
     - fast
     - -20 C
     - 3.6 V
     - 1.32 V
     - bcs

ss_hot and ff_cold are the two ends of the tuning range, with the least and the most Gm for a given
VC. The filter benches drive VIN through 1 kOhm with real edges, load VOUT with 0.10 pF (0.05 and
0.15 pF for the load rows) and feed 9.3 uA into IREF. The other pairings that the ranges allow (slow
transistors hot or at high supply, fast ones cold or at low supply, passives against transistors)
are run outside CI and reported in our notes on the crossings of the specification's ranges
(doc/crossings.rst).

State-space model
-----------------

The model (winc/model.py) writes the ladder as nodal equations, C dV/dt = -G V - B Vin, on N1, N2, N3, OTA1's output ahead of S1, and TGM. With ideal blocks they reduce to the leapfrog ladder of C1, C2, C3 and the five Gm. Every entry is taken from a block bench at the corner in hand, through the same models and netlists as sign-off:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block bench
     - What the model takes from it
   * - Drawn OTA (extracted) on winc_bias
     - Gm from inp against VC over the tester's grid; the 3 x 3 admittance of inp, inn and out, biased and cut, with the conductances at 10 Hz, the capacitances at 1 MHz and the change of each conductance to 1 MHz; the rest current; the large-signal output current over both inputs within VCM +- 0.9 V and over the output level; the output current noise; for tones, the trans-capacitance from each input over a grid of input levels
   * - winc_tgate
     - 2-port admittance at 1 MHz, on and off
   * - Analog pad cell
     - 2-port admittance at 1 MHz (series resistor and clamps)
   * - cap_cmim units
     - Capacitance of each unit size found in the drawn core
   * - Extracted core
     - Its wiring capacitors on the ladder's nodes, less those that the drawn OTA's own admittance already holds

Gm follows VC through the measured curve, and the OTA's excess phase is carried by its trans-capacitance. The tester procedure runs on the model with the tester's own code: the C reference and C monitor ramps are transients of the model's equations with the 20 pF channel behind the pad, and the Gm monitor reads the current out of the pad at DC, with S2 and S3 closed. The model bench (``model``) tunes the model and, on its own, the extracted core at each corner, and compares their passband edges (row ``model_agreement``). It also tunes the model at 27 C and holds that VC from -20 to 85 C at the corner's process and supply (stretch row ``model_temperature_drift``).

The model takes each OTA's output noise as independent, while the five OTAs share the bias generator whose noise the block bench includes, so its noise estimate is low. The noise figures in this datasheet are .noise on the extracted core. The Monte Carlo (``make mc``) draws the OTAs' mismatch from five OTAs on one bias, so the part that the bias shares is kept.

Control logic
-------------

winc_ctrl is verified at RTL in Icarus and taken through the kit's stock OpenROAD flow:

- ``ctrl_bench``, a self-checking testbench against its own reference model of the mode sequence (synchroniser latency, the two-cycle break, cut against gm_sel and cap_sel, reset at any time), with random TEST changes from a fixed seed and coverage bins that must each be hit,
- ``ctrl_reset``, which asserts RST_N with CLK and TEST unknown and counts unknown outputs,
- ``ctrl_flow``, the flow with the slow and fast Liberty corners, a 5 % derate and the 50 MHz clock, routed, with the worst setup and hold slack read at each corner from the routed netlist.

Electrical characteristics
--------------------------

The tables below are generated from one sign-off run of each configuration
(``signoff run signoff/winc_core.toml`` and ``signoff run signoff/winc.toml``) and from the long
records under build/records. Least and Greatest are taken over the corners, and Typical is the tt
corner. For the rows of mismatch samples, Typical is the mean of the samples and Least and Greatest
are the extreme samples. For the offset row they are the mean less and plus three sigma. The View
column says what was simulated. Every bench that places the core simulates Magic's extraction of
the drawn layout, with wiring capacitance. A row not met carries the first clause of its reason,
and a stretch row is printed and gates nothing.

.. include:: electrical.rst

Curves
------

.. figure:: response_corners.png

   Tuned response with the nominal VOUT load at the five corners, each corner tuned by the
   procedure above. The inset shows the passband, with the window of the passband edge row shaded.
   From the tuned bench of the sign-off run, drawn by doc/plot_corners.py.

.. figure:: gm_vc.png

   The tester's Gm readings against VC at each corner, read through the pad, with each corner's
   target at its tuned VC. The targets differ between corners because C1 moves with the capacitor
   corner. From the tuning logs of the same run, drawn by doc/plot_corners.py.

.. figure:: thd.png

   THD at 200 kHz against input amplitude, on the model at tt, ss and ff, and on the extracted
   core at tt at three amplitudes. Both are tuned by the procedure above (``make thd``).

.. figure:: mc_histograms.png

   Passband edge, ripple, DC gain and output offset of 200 mismatch samples of the model at tt,
   each tuned by the procedure above, with the limits in red (``make mc``).

.. figure:: noise_density.png

   Output noise density at the five corners, an estimate from .noise on the extracted core. The
   table gives it integrated from 1 kHz to 1 MHz. From the tuned bench of the sign-off run, drawn by
   doc/plot_corners.py.

.. figure:: layout.png

   The drawn core (``make layout``, drawn by doc/plot_layout.py). Its floorplan is described in our
   layout notes (doc/layout.rst).

Regenerating the tables and curves
----------------------------------

After ``make signoff`` and the three long records (``make mc``, ``make thd`` and
``make offset-200``), the table and the corner curves are written again by::

    python3 doc/electrical.py build/signoff/winc build/signoff/winc_core --label ".ci/run over COMMIT"
    python3 doc/plot_corners.py build/signoff/winc

Both scripts stop with an error on a missing corner, file or row. A long record that has not been
made is printed as not recorded yet.
