# smivref

smivref is a nanopower bandgap voltage reference for implantable medical
chips, designed at transistor level in SKY130. It gives a 1.22 V reference
that is held within 1% by an offset trim of its amplifier at start-up, draws
about 200 nA from the battery, and runs straight from a 2.4 to 4.2 V cell.
It follows the moderate-inversion PTAT reference of Garagorry, Gomez and
Miguez ("Voltage reference for implantable medical devices", section II) and
replaces their continuous auto-zero with a one-time successive-approximation
trim of the OTA offset.

## Block diagram

```
 VBAT ──┬──────────┬──────────┬───────────────┐
        M1         M2         CH              start-up ──► READY
        │ VREF     │ TOP2     │               │
        R2a        R2b        VG ─────────────┘   (mirror gates and OTA tail)
        │ A        │ B        │
        Q1 (x1)    R1         SW
                   │ E8       │
                   Q2 (x8)    OTA output ──► comparator ◄── CREF
                              ▲                  │      (both equalized to VGR)
  A, B ── input short ──► OTA ┘                  ▼
                           ▲                  down shifter
                        trim DAC ◄── up shifters ◄── smivref_cal (VDIG) ◄── CLK, START, RST_N
```

VREF = VBE1 + L VT ln 8 with L = 23/2. The OTA holds A and B equal, so the
branch current is VT ln 8 / R1. An OTA offset reaches VREF multiplied by
about L + 0.5, which is why it is trimmed.

## Results

The table gives the figures of the whole run on a clean clone (`.ci/run`, commit 55f166b, 2026-12-25, 8 cores, HOME empty), simulated in ngspice with the kit's models: the PNP array, the resistor array and the OTA input pair as extracted from their Magic layouts (device and capacitance extraction), every other cell from its schematic with junction areas and estimated wire loads. The corners are typical (tt, 3.0 V, 37 C), slow_cold (ss, 2.4 V, 0 C) and fast_hot (ff, 4.2 V, 70 C), and the mismatch rows use 16 fixed samples. That run ended SIGNOFF OPEN for the whole circuit, every row met but those in `signoff/pending`, and the planted fault caught.

| Figure | Limit | Typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| VREF after calibration, mismatch-free part | 1.19 to 1.25 V (typical), 1.16 to 1.28 V | 1.2300 V | 1.2318 V | 1.2277 V | calibrate | met |
| VREF after trim against the mismatch-free part, 16 samples | within 1% | -0.64% to +0.44% | | | calibrate | met |
| Residual OTA offset, 16 samples | at most 0.5 mV | up to 111 uV | up to 123 uV | up to 260 uV | calibrate | met |
| Decision misses in the calibration, OUT minus CREF beyond 6 mV, 16 samples | 0 | 0 | 0 | 1 in sample 3 | calibrate | missed (pending) |
| Supply current, clock stopped | at most 300 nA | 196 nA | | | calibrate | met (judged at typical) |
| Clocks from START to DONE | at most 10 | 8.69 | 8.69 | 8.69 | calibrate | met |
| Comparator handshake margin in the calibration | at least 20 ns | 109 ns | 162 ns | 76 ns | calibrate | met |
| Start-up to within 1% of the trimmed VREF, 100 us ramp | at most 20 ms | 3.43 ms | 4.65 ms | 2.76 ms | startup | met |
| Far sample (18 to 19 codes from mid-scale): settling, residual offset | at most 20 ms, at most 500 uV | 3.89 ms, 2 uV | 5.26 ms, 79 uV | 2.95 ms, 165 uV | startup | met |
| READY after VBAT crosses 2.4 V | at most 5 ms | 2.86 ms | 4.09 ms | 2.19 ms | ready | met |
| DAC reference at READY against its settled value | at most 1% | 0.27% | 0.03% | 0.13% | ready | met |
| Peak VREF after VBAT crosses 2.4 V | at most 1.7 V | 1.46 V | 1.35 V | 1.32 V | ready | met |
| VBAT at which READY falls and rises again, mismatch-free | 2.2 to 2.37 V | 2.276, 2.304 V | 2.287, 2.322 V | 2.278, 2.302 V | supply | met |
| Rising trip over 16 samples at slow_cold, falling trip over 16 at fast_hot | 2.2 to 2.37 V | | 2.295 to 2.336 V | 2.253 to 2.299 V | supply | met |
| Line, 2.4 to 4.2 V, at 0 and 70 C | at most 1% | 0.116% | 0.132% | 0.099% | line | met |
| Box tempco, 0 to 70 C, 3.0 V, trimmed | at most 100 ppm/C | 20.6 ppm/C | 23.9 ppm/C | 17.1 ppm/C | tempco | met |
| Loop phase margin, VREF on 2 pF | at least 60 deg | 88.8 deg | 88.3 deg | 89.2 deg | loop | met |
| Wrong decisions over the residuals of +-6 mV parts and at +-100 uV, two step limits, 16 samples | 0 | 0 | 0 | 0 | decision | met |
| Latch inputs inside VSS and VBAT, 16 samples | at least 0.2 V | 0.62 V | 0.53 V | 0.52 V | decision | met |
| Capture delay over the latch's resolution, 16 samples | at least 3 | 6.5 | 9.1 | 5.0 | decision | met |
| Power-up cases (slow ramp, START on READY, reset held, no VDIG) against the trimmed part | within 1% | 0.002% at most | | | powerup_* | met |
| Recovery from a pull into the high-current state and a dip to 2.0 V | at most 5 ms | 1.87 ms | 1.99 ms | 3.33 ms | recovery | met |
| OTA offset sigma, 16 samples | at most 1.5 mV | 1.03 mV | | | block_ota_offset | met |
| Trim step; largest step with mismatch (16 samples); range; step drift 0 to 70 C | 250 uV; 250 uV; 6 mV; 3% | 205 uV; 237 uV; 6.36 mV; 0.95% | 205 uV; 238 uV; 6.36 mV; 1.04% | 205 uV; 237 uV; 6.37 mV; 0.78% | dac | met |
| Output noise, 0.1 to 10 Hz, estimate | goal 20 uV rms | 424 uV rms | | | noise | goal not met |

The drawn core's own configuration, `signoff/smivref_core.toml`, ended SIGNOFF PASS in the same run (DRC, LVS, extraction and its rows). `make crossings` runs each block's shortest bench and a mismatch-free calibration at the four crossings of the specification's ranges and writes `doc/crossings.txt`; it was last run on the circuit before the supply trip's present sink and stack, where every bench gave a value there and two rows missed (signoff/pending).

### CI time

The run above took 3520 s, 59 minutes, on 8 cores with nothing else running, against an aim of 30 minutes. Its benches used 462 core-minutes, read from the run folders (each ngspice run's own time where the bench prints it, otherwise the span of the run folder's files): calibrate 134 (51 runs of about 158 s), decision 95 (51 runs of about 112 s), supply 59 (35 runs, with the tighter time-step tolerance that its start needs), startup 57 (3 commands of two trim searches and two ramps each), dac 46 (51 runs), tempco 19 (3 commands), line 17 (6 runs), the four power-up benches 14, ready 7, and the rest under 4 each. What was done for it: the decision bench holds only the blocks a decision passes through (about 90 to 150 s a run against 480 s), no bench shares or repeats another's calibration (a DC trim search of about 10 s stands in), the mismatch-free calibration runs once a corner, the power-up cases are four benches, and the calibrate run after DONE takes long steps. The calibrate and decision benches, half of the time, are set by the rows' 16 samples at three corners and by the two step limits.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice, xschem, Icarus Verilog and Python 3. Only a run
whose last line reads SIGNOFF PASS is signed off. Until every part of the
specification is built, the verdict is SIGNOFF OPEN, and the open items are
listed in `signoff/pending` with their reasons.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the logic, then runs the calibrate bench at the typical corner and prints VREF, the trim code and the supply current |
| `make test` | what CI runs: the build, the unit tests of the measurement code, and `signoff run signoff/smivref.toml` |
| `make plots` | redraws the datasheet curves in `doc/` from the typical-corner runs of the last `make test` |

Benches share no results. Where a bench needs only the trimmed code or VREF of a part, it runs a DC trim search of that part in its own command (`benches/trim.py`): the analog top in its calibration state with VG held at its closed-loop value and OUT held at VGR, one operating point a bit decided by the sign of the OTA output current as the register decides, and VREF read in closed loop at the final code. It takes about 10 s on one core. The calibration transient runs only where the calibration itself is judged, in the calibrate and startup benches.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | Magic scripts that draw the PNP array, the resistor array and the OTA input pair |
| `spice/` | the OTA and analog top levels as SPICE subcircuits |
| `rtl/` | the calibration sequencer and SAR register |
| `benches/` | ngspice decks and the sweep script of the command benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, planted faults |
| `doc/` | datasheet, design review and design notes |
