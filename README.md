# smivref

smivref is a nanopower bandgap voltage reference for implantable medical
chips, designed at transistor level in SKY130. It gives a 1.22 V reference
that is held within 1% by an offset trim of its amplifier at start-up, draws
about 190 nA from the battery, and runs straight from a 2.4 to 4.2 V cell.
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

The figures below come from `signoff sim` runs of the benches in `signoff/smivref.toml`, bench by bench, on the circuit with the dead-core detector, READY's supply condition and the trim DAC's slew helpers, except where a row says an earlier run. The whole circuit is simulated in ngspice with the kit's models, with the PNP array, the resistor array and the OTA input pair as extracted from their Magic layouts (device and capacitance extraction) and every other cell from its schematic, with junction areas and estimated wire loads. The corners are typical (tt, 3.0 V, 37 C), slow_cold (ss, 2.4 V, 0 C) and fast_hot (ff, 4.2 V, 70 C), and mismatch rows use 16 fixed samples.

| Figure | Limit | Typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| VREF after calibration, mismatch-free part | 1.19 to 1.25 V (typical), 1.16 to 1.28 V | 1.2300 V | 1.2318 V | 1.2278 V | calibrate | met |
| Residual OTA offset, mismatch-free part | at most 0.5 mV | 24 uV | 14 uV | 111 uV | calibrate | met |
| Residual OTA offset, 16 samples | at most 0.5 mV | up to 251 uV | up to 122 uV | up to 478 uV | calibrate | met |
| VREF after trim against the mismatch-free part, 16 samples | within 1% | -0.66% to +0.27% | | | calibrate | met |
| Supply current, clock stopped | at most 300 nA | 196 nA | 150 nA | 263 nA | calibrate | met |
| Clocks from START to DONE | at most 10 | 7.7 | 7.7 | 7.7 | calibrate | met |
| READY after VBAT crosses 2.4 V | at most 5 ms | 2.50 ms | 3.69 ms | 1.66 ms | startup | met |
| VBAT at which READY falls and rises again, slow ramp | 2.2 to 2.37 V | 2.29, 2.32 V | 2.30, 2.33 V | 2.30, 2.32 V | supply | met |
| Start-up to within 1% of the calibrated VREF | at most 20 ms | 4.42 ms | 4.40 ms | 4.43 ms | startup | met |
| DAC reference at READY against its settled value | at most 1% | 0.44% | 0.04% | 2.3% | ready | not met at fast_hot |
| Line, 2.4 to 4.2 V, at 0 and 70 C | at most 1% | 0.093% | 0.105% | not rerun | line | met (earlier run) |
| Box tempco, 0 to 70 C, 3.0 V, trimmed | at most 100 ppm/C | 20.3 ppm/C | 24.0 ppm/C | 16.6 ppm/C | tempco | met (earlier run) |
| Loop phase margin, VREF on 2 pF | at least 60 deg | 88.8 deg | 88.3 deg | 89.2 deg | loop | met |
| Wrong decisions over the residuals of +-6 mV parts and at +-100 uV, two step limits, 16 samples | 0 | 0 (mismatch-free) | 0 | 0 | decision | met at slow_cold and fast_hot, typical samples not rerun |
| Comparator handshake margin | at least 20 ns | 110 ns | 164 ns | 76 ns | decision | met |
| Latch inputs inside VSS and VBAT, 16 samples | at least 0.2 V | 0.65 V (mismatch-free) | 0.53 V | 0.52 V | decision | met at slow_cold and fast_hot, typical samples not rerun |
| Capture delay over the latch's resolution, 16 samples | at least 3 | 7.2 (mismatch-free) | 9.2 | 5.0 | decision | met at slow_cold and fast_hot, typical samples not rerun |
| Decision misses in the calibration, OUT minus CREF beyond 6 mV, 16 samples | 0 | 0 (nominal, samples 1 and 2) | | 1 at sample 16 (other samples not run) | calibrate | not met at fast_hot |
| VREF after power-up cases (slow ramp, START on READY, reset held, no VDIG) against the trimmed part | within 1% | 0.000% each | | | powerup_* | met |
| Decision noise, 4 sigma, estimate from .noise | at most 275 uV | 244 uV | 253 uV | 230 uV | decision_noise | met (earlier run) |
| Largest DAC step, 16 samples | at most 250 uV | up to 228 uV over the three corners | | | dac | met (earlier run) |
| Output noise, 0.1 to 10 Hz, estimate | goal 20 uV rms | 424 uV rms | | | noise | goal not met (earlier run) |

The start-up cell reads a dead core at the emitters, and READY also waits for VBAT to pass a trip of about 2.3 V, below which the calibration is not right. The comparator resets its latch inputs to a level about an NMOS threshold above VSS and clamps its preamplifier's swing, so the latch inputs stay inside the rails, and it captures its decision only about 1 to 1.6 us after the strobe, five or more times the latch's slowest resolution. The drawn core has its own configuration, `signoff/smivref_core.toml`, with DRC, LVS and the rows of use case 1 on the extracted cells. `make crossings` runs each block's shortest bench and a mismatch-free calibration at the four crossings of the specification's ranges and writes `doc/crossings.txt`.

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
