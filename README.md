# smivref

smivref is a nanopower bandgap voltage reference for implantable medical
chips, designed at transistor level in SKY130. It gives a 1.22 V reference
that is held within 1% by an offset trim of its amplifier at start-up, draws
about 160 nA from the battery, and runs straight from a 2.4 to 4.2 V cell.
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

Every figure below comes from simulation of the schematics (xschem netlists with junction areas and estimated wire loads) in ngspice with the kit's models, in the whole sign-off run that `make test` starts (`signoff run signoff/smivref.toml`). No layout is drawn yet, so no figure comes from an extracted netlist. The corners are typical (tt, 3.0 V, 37 C), slow_cold (ss, 2.4 V, 0 C) and fast_hot (ff, 4.2 V, 70 C).

| Figure | Limit | Typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| VREF after calibration, mismatch-free part | 1.19 to 1.25 V (typical), 1.16 to 1.28 V | 1.2196 V | 1.2070 V | 1.2349 V | calibrate | met |
| Supply current, clock stopped | at most 300 nA | 159 nA | 120 nA | 224 nA | calibrate | met |
| Clocks from START to DONE | at most 10 | 7.7 | 7.7 | 7.7 | calibrate | met |
| Start-up from a 100 us ramp to within 1% | at most 20 ms | 1.73 ms | 3.94 ms | 0.70 ms | startup | met |
| Line, 2.4 to 4.2 V, at 0 and 70 C | at most 1% | 0.15% | 0.21% | 0.18% | line | met |
| Box tempco, 0 to 70 C, 3.0 V | at most 100 ppm/C | 26.7 ppm/C (1) | 20.6 ppm/C (1) | 23.8 ppm/C (1) | tempco | not met as run |
| Loop phase margin, VREF on 2 pF | at least 60 deg | 88.1 deg at 463 Hz | 87.8 deg at 414 Hz | 88.5 deg at 521 Hz | loop | met |
| VREF after trim, 16 samples | within 1% | -2.17% to +3.85% | | | calibrate | not met |
| Residual OTA offset after trim | at most 0.5 mV | up to 3.1 mV | up to 5.6 mV | up to 7.4 mV | calibrate | not met |
| Output noise, 0.1 to 10 Hz, estimate | goal 20 uV rms | 426 uV rms | | | noise | goal not met |

(1) From an earlier whole run of the same configuration. In the last run the DC temperature sweep fell into the high-current or zero-current state between points after trims to other codes, so the row is open.

The calibration sequence runs and finishes within 9 clocks in every run except three fast_hot samples, which stop on a time reversal reported by the Icarus co-simulation. Its decisions follow the comparator's strobe kick rather than the OTA's residual current, so the trim does not reach its accuracy. The open items, with their reasons, are in `signoff/pending`.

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

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the OTA and analog top levels as SPICE subcircuits |
| `rtl/` | the calibration sequencer and SAR register |
| `benches/` | ngspice decks and the sweep script of the command benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, planted faults |
| `doc/` | datasheet, design review and design notes |
