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

Every figure below is from the schematic with estimated wire loads (nothing is drawn yet), at the typical corner (tt, 3.3 V, 27 C) unless the row says otherwise, from `signoff sim signoff/winc.toml BENCH --corner tt`. The whole sign-off over five corners is `signoff run signoff/winc.toml`, and its table is in build/signoff/winc/ after a run.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Passband edge after tuning | 0.95 to 1.05 MHz | 1.018 MHz | tuned |
| Passband edge, VOUT load 0.05 / 0.15 pF | 0.95 to 1.05 MHz | 1.024 / 1.013 MHz | tuned |
| Ripple | at most 1.3 dB | 1.01 dB | tuned |
| DC gain | -6.0 +- 0.5 dB | -6.27 dB | tuned |
| Supply rejection, 1 kHz to 1 MHz | at least 30 dB | 34.3 dB | tuned |
| THD, 200 mV peak, 200 kHz | at most -40 dB | -57.3 dB | tuned |
| Settling to 1 % after a 100 mV step | at most 5 us | 2.39 us | tuned |
| Output noise, 1 kHz to 1 MHz (stretch, estimate from .noise) | at most 400 uVrms | 503 uVrms, unmet | tuned |
| Supply current, normal mode | at most 0.45 mA | 0.211 mA | supply |
| Whole-circuit checks (power-up and mode sequence) | 0 failed | 0 failed | system |
| Level shifter at ss, -20 C, VDDL 1.08 V, VDD 3.6 V | 0 failed | 0 failed | lshift |

Over the five corners of signoff/winc.limits.toml (tt, ss, ff, ss_hot, ff_cold), `signoff run signoff/winc.toml` on the schematic gave the spreads below, with a verdict of SIGNOFF OPEN. The whole of .ci/run took 1199 s on 8 cores. The offset is 30 mismatch samples at tt, each tuned by the tester's Gm search.

| Figure | Limit | Worst over the corners | Corner |
|---|---|---|---|
| Passband edge after tuning | 0.95 to 1.05 MHz | 1.006 to 1.028 MHz | ff, ss_hot |
| Passband edge, VOUT load 0.05 / 0.15 pF | 0.95 to 1.05 MHz | 1.012 to 1.034 / 1.000 to 1.023 MHz | ff, ss_hot |
| Ripple | at most 1.3 dB | 1.06 dB | ss |
| DC gain | -6.0 +- 0.5 dB | -6.23 to -6.34 dB | ff, ss |
| Supply rejection | at least 30 dB | 31.4 dB | ss_hot |
| THD | at most -40 dB | -53.9 dB | ss |
| Settling to 1 % | at most 5 us | 2.41 us | ff_cold |
| Output offset, mean +- 3 sigma | +- 75 mV | -45.6 to +27.6 mV | tt |
| Output noise (stretch) | at most 400 uVrms | 433 to 583 uVrms, unmet | ss, ff |
| OTA excess phase at 1 MHz, at its tuned VC | +- 0.3 degrees | 0.24 degrees | ss_hot |
| OTA headroom at VCM +- 0.2 V / saturation at VCM +- 0.3 V | 100 mV / 0 mV | 146 mV / 28 mV | ff, ff_cold |
| OTA output resistance | at least 100 MOhm | 485 MOhm | ff |
| Level shifter checks | 0 failed | 0 failed | every corner, and ss at VDD 3.6 V |
| Whole-circuit checks, power-up and mode sequence | 0 failed | 0 failed | every corner |

The tester tuned the typical part to VC = 1.820 V from C1 = 2.009 pF, read as C(10) - C(11) against a pad and channel of 20.28 pF. Rows not met, and parts not built yet, stand in signoff/pending with their reasons.

![Tuned response at tt](doc/response_tt.png)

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

winc_ctrl synchronises TEST with two flip-flops and holds gm_sel and cap_sel low for two clock cycles on any change before it applies the new state. Every level shifter holds its true output low while VDDL is off, so the macro powers up in normal mode in any supply order.

## Tester procedure

The procedure is winc/tester.py.

1. C reference (11): TGM is precharged to VCM, then 1 uA is forced and the slope of V(TGM) over 200 mV gives the pad and channel capacitance.
2. C monitor (10): the same ramp gives the pad plus node 1. The difference is C1.
3. Gm monitor (01): TGM is held at VCM. At each VC from 1.0 V to VDD - 0.2 V in 0.1 V steps, the tester waits 10 C1/Gm, steps VIN to VCM - 50 mV and VCM + 50 mV and reads I(TGM).
4. The target is Gm = 2 pi x 1 MHz x C1 / 2.024. Readings under 10 % of it are dropped, and VC is interpolated between the two grid points that bracket it. A missing bracket, a falling Gm or a reversed current sign stops the procedure with an error.
5. Normal mode (00) at that VC.

The Gm reading passes through the pad cell's series resistor, which makes it about 0.9 % low. That is inside the tuning share of the edge budget and is not corrected.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up (Python packages, synthesis of the mode logic) and run the design:

```
make tune    # tunes the filter at typical with the tester procedure and prints its figures
make test    # pytest cases of the tester procedure and the measurements
```

`make ota`, `make lshift`, `make supply`, `make system`, `make tuned` and `make offset` run one bench at `CORNER=tt` (or any corner of signoff/winc.limits.toml), `make plots` redraws the response plot from the tuned bench, and `make signoff` runs the whole sign-off.

Required tools: `signoff`, ngspice 45, Yosys (with read_slang), Icarus Verilog, python3 3.11 and the IHP SG13G2 kit under `PDK_ROOT`. numpy, scipy, pytest and matplotlib come from PyPI through the Makefile.

Sign-off is `signoff run signoff/winc.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, hand-written SPICE, and the estimated wire loads while schematic |
| rtl/ | winc_ctrl.sv, the mode logic |
| flow/ | Yosys synthesis of winc_ctrl and its SPICE netlister |
| benches/ | ngspice decks and the command benches' drivers |
| winc/ | Python: ngspice runner, tester procedure, measurements |
| signoff/ | winc.toml, the locked limits, pending |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | design review, failure notes |
