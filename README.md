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

RESULTS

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
