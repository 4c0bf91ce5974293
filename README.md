# winc

winc is a hard macro in IHP SG13G2: a 1.0 MHz third-order Chebyshev Gm-C low-pass filter with 1.0 dB ripple, placed ahead of the ADC of a wearable bioimpedance chip. It is a leapfrog form of the doubly terminated LC ladder, built from five identical OTAs and three MIM node capacitors, and runs from one 3.0 to 3.6 V supply with its mode logic on the 1.2 V core supply. A production tester tunes it through one test pin (TGM) and one control voltage (VC). In two test states TGM reads OTA1's transconductance against VC and the total capacitance of node 1, so the tester sets C1/Gm itself, parasitics included.

Each OTA degenerates its NMOS pair with two triode halves whose common gate is held a fixed overdrive above their midpoint by a diode-connected replica fed with the tuning current Ig. Gm then depends on VC alone and not on the input common mode, which in a single-ended ladder carries the signal. The output is taken single-sided through a folded cascode, so no mirror pole sits in the signal path.

```
            S1
VIN ─►[OTA1]─o──┬── N1 ─►[OTA2]──┬── N2 ─►[OTA4]──┬── N3 ─► VOUT
        │       │                 │                 │
        │ S2    C1     N1 ◄─[OTA3]◄┘ C2             C3   [OTA5] terminates N3
        └─o─ TGM ─o─ N1
                 S3
```

## Results

The core is drawn (doc/layout.rst) and every bench that places it simulates Magic's extraction of the drawn core, with wiring capacitance. The OTA's own bench simulates the drawn OTA alone (cell winc_ota_drawn), except its headroom, which is read on the schematic OTA (bench ota_headroom) because the extracted devices lose their names. The level shifter bench and the bias in the OTA bench are schematic. signoff labels every row of the kind-models configuration "on the schematic" in its table, including those whose netlist is the extraction.

The figures below are from one run of .ci/run in a clean clone of commit 0ef5d1c, on 8 cores: `signoff run signoff/winc_core.toml` (SIGNOFF PASS) and `signoff run signoff/winc.toml` (SIGNOFF OPEN, the two OTA rows of signoff/pending failing) over the five corners of signoff/winc.limits.toml (tt; ss at -20 C and 3.0 V; ff at 85 C and 3.6 V; ss_hot at 85 C and 3.0 V; ff_cold at -20 C and 3.6 V). The whole of .ci/run took 1735 s. The row of 200 offset samples is from `make offset-200` on commit 694e3fe, outside CI (doc/records.rst). The datasheet's electrical table (doc/datasheet.rst) is generated from the same run and records. The whole-circuit checks (power-up and mode sequence) failed none at any corner, and all 30 mismatch samples of the offset bench tuned and simulated.

| Figure | Limit | tt | Worst over the corners | Corner |
|---|---|---|---|---|
| Passband edge after tuning | 0.95 to 1.05 MHz | 1.005 MHz | 0.990 to 1.019 MHz | ff, ss_hot |
| Passband edge, VOUT load 0.05 / 0.15 pF | 0.95 to 1.05 MHz | 1.010 / 1.000 MHz | 0.984 to 1.024 MHz | ff, ss_hot |
| Ripple | at most 1.3 dB | 1.00 dB | 1.01 dB | ss_hot |
| DC gain | -6.0 +- 0.5 dB | -6.27 dB | -6.34 to -6.23 dB | ss, ff |
| Supply rejection, 1 kHz to 1 MHz | at least 30 dB | 36.2 dB | 33.6 dB | ff |
| THD, 200 mV peak, 200 kHz | at most -40 dB | -54.8 dB | -51.9 dB | ss, ff_cold |
| Settling to 1 % after a 100 mV step | at most 5 us | 2.42 us | 2.44 us | ff_cold |
| Output noise, 1 kHz to 1 MHz (stretch, estimate from .noise) | at most 400 uVrms | 504 uVrms | 437 to 581 uVrms, unmet | ss, ff |
| Supply current, normal mode | at most 0.45 mA | 0.210 mA | held at tt only | |
| Output offset, mean +- 3 sigma, 30 tuned samples | +- 75 mV | -25.0 to +44.1 mV | | tt |
| Output offset, mean +- 3 sigma, 200 tuned samples (`make offset-200`) | +- 75 mV | -31.2 to +44.8 mV | | tt |
| Edge / ripple / DC gain of each tuned sample | as above | 0.990 to 1.022 MHz / at most 1.012 dB / -6.35 to -6.22 dB | | tt |
| Core DC gain, core alone (winc_core.toml) | -6.0 +- 0.5 dB | -6.27 dB | -6.34 to -6.24 dB | ss, ff |
| Highest Gm of the sweep over the target | at least 1.10 | 1.79 | 1.12 | ss_hot |
| Drawn OTA's excess phase at 1 MHz | +- 0.3 degrees | 0.02 | -0.32 to +0.32, unmet | ff_cold, ss_hot |
| Drawn OTA's Gm balance between inputs | +- 0.5 % | -1.44 % | -1.97 %, unmet | ss |
| Drawn OTA's output resistance | at least 100 MOhm | 721 MOhm | 481 MOhm | ff |
| Schematic OTA's headroom / saturation margin | 100 mV / 0 mV | 249 / 138 mV | 146 / 28 mV | ff, ff_cold |
| Level shifter checks | 0 failed | 0 | 0 at every corner, and ss at VDD 3.6 V | |
| Whole-circuit checks, power-up and mode sequence | 0 failed | 0 | 0 at every corner | |
| LU.b, worst N+ to substrate tie (own script) | at most 20 um | 13.7 um | drawn layout | |
| Wide-metal spacing violations (own script) | 0 | 0 | drawn layout | |
| Model against extracted core, passband edge after tuning | at most 3 % | 0.45 % | 1.43 % | ff |
| Model, tuned at 27 C, worst edge shift from -20 to 85 C (stretch) | at most 15 % | 19.4 % | 17.0 to 21.7 %, unmet | ff, ss |
| Control logic: bench errors, unknown outputs after reset, routing violations | 0 | | 0, 0, 0 | one run, no corner |
| Control logic: worst slack at 50 MHz with a 5 % derate, slow / fast Liberty corner | at least 0 ns | | 0.291 / 0.123 ns | one routed run |

The drawn core passes the kit's DRC deck with no error and matches its schematic in lvs (315 devices and 12 ports). The four planted faults are caught in the same run: the layout fault (a via dropped on OTA3's vbnc line) by lvs, the circuit fault in the level shifter by its bench (2 checks failed at each corner), a slip of the OTA's triode length by the row ota_gm_tt (7.03 uA/V against 5.9 to 6.5), and a one-cycle break-before-make in winc_ctrl by ctrl_bench (1969 errors). The typical part tuned to VC = 1.818 V from C1 = 2.007 pF, read as C(10) - C(11) against a pad and channel of 20.29 pF. The crossings of the specification's ranges, run outside CI, are in doc/crossings.rst. Rows not met, and parts not built yet, stand in signoff/pending with their reasons.

### CI time

`.ci/run` prints its own CPU time at the end (bash's `times`, for the script and everything it ran) and the wall time of each configuration. Its run over commit 1fb6e14 in a clean clone, with an empty HOME and ../shared beside it, on this project's 8-core machine, exited 0: `signoff run signoff/winc_core.toml` gave SIGNOFF PASS in 45 s of wall time, and `signoff run signoff/winc.toml` gave SIGNOFF OPEN (the two OTA rows of signoff/pending) in 1152 s; the whole script took 1256 s. It used 104.4 CPU-minutes (103 min 10 s of user time and 1 min 13 s of system time), against an aim of 90 CPU-minutes that is not reached. A second run of the same kind over commit a91df40, which changed no bench's work, exited 0 after 1278 s and used 108.0 CPU-minutes; the spread is that of a shared machine. By the spread of the file times in each run folder, the system bench took about 51 minutes over its five corners, of which about 8 went to first attempts of the mode sequence that stopped at ss and at ff (doc/failures.rst, section CI over its time-out in the whole-circuit bench), the 30 offset samples about 22, the tuned bench about 13, the model bench about 10, and the rest under 7; these sums count the wall time of runs that shared the machine, so they are not CPU time. The longest ngspice run was the system bench's second attempt at the mode sequence at ff, 401 s. On a machine with two cores the same work would take about an hour; that is an estimate from the CPU time, not a run. The system bench of commit fe61b61, one ngspice run a corner, took 41 and 44 minutes at tt and ff_cold on the same machine, shared with other runs, with its time-out raised outside CI.

![Tuned response at tt](doc/response_tt.png)

![The drawn core](doc/layout.png)

## Pins and modes

| Pin | Domain | Use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | Analog supply and ground |
| VDDL | 1.08 to 1.32 V | Logic supply |
| VIN, VOUT | analog | Filter input (biased at VCM) and output (node N3, load 0.10 +- 0.05 pF) |
| VCM, VC | analog | Signal reference at VDD/2 and tuning voltage, gates only |
| IREF | analog | 9.3 uA into the pin |
| TGM | analog | Test pin on the kit's analog pad cell |
| TEST[1:0], CLK, RST_N | VDDL | Test state (asynchronous), control clock up to 50 MHz, reset to normal mode |

| TEST | Mode | S1 | S2 | S3 | OTA1, OTA3 |
|---|---|---|---|---|---|
| 00 | Normal | on | off | off | biased |
| 01 | Gm monitor | off | on | on | biased |
| 10 | C monitor | on | off | on | bias cut |
| 11 | C reference | on | off | off | bias cut |

winc_ctrl synchronises TEST with two flip-flops and holds gm_sel and cap_sel low for two clock cycles on any change before it applies the new state. Every level shifter holds its true output low while VDDL is off, and RST_N must be held low until VDDL is up because the flip-flops then start in any state, so the macro powers up in normal mode in either supply order.

## Tester procedure

The procedure is winc/tester.py.

1. C reference (11): TGM is precharged to VCM, then 1 uA is forced and the slope of V(TGM) over 200 mV gives the pad and channel capacitance.
2. C monitor (10): the same ramp gives the pad plus node 1. The difference is C1.
3. Gm monitor (01): TGM is held at VCM. The grid runs from 1.0 V to VDD - 0.2 V in 0.1 V steps. At each VC that it reads, the tester waits 10 C1/Gm, steps VIN to VCM + 50 mV and VCM - 50 mV and reads I(TGM). A coarse pass reads every fourth grid point and the top one, a fine pass the two grid points around the coarse estimate, and one more point outwards at a time follows until two neighbours bracket the target, so, where Gm rises with VC, the bracket is the one that the whole grid would give. A tester that knows where the part tunes starts from there and leaves out the coarse pass: the offset bench starts each sample from the typical part's 1.82 V, and the model bench starts the extracted core from the model's VC.
4. The target is Gm = 2 pi x 1 MHz x C1 / 2.024. Readings under 10 % of it are dropped, and VC is interpolated between the two grid points that bracket it. A missing bracket, a falling Gm or a reversed current sign stops the procedure with an error.
5. Normal mode (00) at that VC.

The Gm reading passes through the pad cell's series resistor, which makes it about 0.9 % low. That is inside the tuning share of the edge budget and is not corrected.

## State-space model

winc/model.py writes the ladder as nodal equations, C dV/dt = -G V - B Vin, and fills them from block benches at the corner in hand (winc/blocks.py): the drawn OTA's admittance, Gm against VC, rest current, large-signal transfer, trans-capacitance and output noise on its real bias, the switch and the pad as 2-ports, the MIM units, and the extraction's wiring less the drawn OTA's own. The tester procedure runs on the model with the tester's own code. The model bench tunes the model and, on its own, the extracted core at each corner and compares their passband edges, and it holds the 27 C setting over temperature for the stretch row. The long records on the model (`make mc`, `make thd`) and the 200-sample offset run on the transistors (`make offset-200`) are in doc/records.rst, and doc/datasheet.rst is the datasheet.

## Control logic

winc_ctrl (rtl/winc_ctrl.sv) has a self-checking testbench against its own reference model of the mode sequence (benches/ctrl_bench.sv), a reset test with every input unknown (benches/ctrl_reset.sv), and one script that takes it through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5 % derate and the 50 MHz clock (flow/ctrl_flow.py). The whole-circuit bench (benches/system.py, with its stimulus in benches/system.sp) simulates the synthesised netlist in ngspice with the core, in three ngspice runs. The first powers the part up with VDDL late. The second starts from the operating point with every supply up and takes the part through the mode sequence 00, 01, 10, 11, 00. CLK runs at 4 MHz in bursts of six cycles, once in reset after VDDL is up and after each TEST change, and is held still in between, because each clock edge costs the transient about 35 time points. The third reads the 100 kHz and 4 MHz tones in normal mode at a 10 ns step.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up (Python packages, synthesis of the mode logic) and run the design:

```
make tune    # tunes the filter at typical with the tester procedure and prints its figures
make test    # pytest cases of the tester procedure and the measurements
```

`make layout` draws the core into build/layout/winc_core.gds (the build target does it too). `make model`, `make ctrl_bench`, `make ctrl_reset` and `make ctrl_flow` run those benches through signoff, and `make mc`, `make thd` and `make offset-200` make the long records (about 10, 10 and 75 minutes on 4 cores). `make ota`, `make ota_headroom`, `make lshift`, `make supply`, `make system`, `make tuned`, `make nodes` and `make offset` run one bench at `CORNER=tt` (or any corner of signoff/winc.limits.toml), `make plots` redraws the response plot from the tuned bench, `make crossings` runs the shortest benches at the crossings of the specification's ranges (doc/crossings.rst), and `make signoff` runs the whole sign-off of both configurations.

Required tools: `signoff`, ngspice 45, KLayout 0.30 (its Python module as well), Magic and Netgen (which signoff runs for lvs and extraction), Yosys (with read_slang), Icarus Verilog, OpenROAD with the stock OpenROAD flow under `FLOW_HOME` (default /opt/orfs/flow), python3 3.11 and the IHP SG13G2 kit under `PDK_ROOT`. numpy, scipy, pytest and matplotlib come from PyPI through the Makefile.

Sign-off is `signoff run signoff/winc.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, hand-written SPICE |
| layout/ | klayout.db script of the core (winc_core.py, core.py), one module a block, and the own rule measurements (rules.py) |
| rtl/ | winc_ctrl.sv, the mode logic |
| flow/ | Yosys synthesis of winc_ctrl and its SPICE netlister, and the OpenROAD flow script of winc_ctrl with its configuration and constraints |
| benches/ | ngspice decks, the command benches' drivers, the logic's testbenches and the long records' scripts |
| winc/ | Python: ngspice runner, tester procedure, measurements, block benches, the state-space model and the summaries of the many-sample records |
| signoff/ | winc.toml, the locked limits, pending |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet, long records, design review, failure notes, layout, crossings, plots and their scripts |
