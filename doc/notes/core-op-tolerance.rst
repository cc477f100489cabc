Core operating point tolerance
==============================

With the default ngspice tolerances the core loop stopped 0.24 mV high in VREF, 1.22994 V against 1.22970 V at typical, 3.0 V and 37 C (decks core_typical.spice and tt_37.spice).
The loop error is read through 50 nA branch currents and behavioural poly resistors, and the default relative tolerance accepts the solution before the amplifier input has settled.
The error also scattered the tempco points by a few tenths of a millivolt.
The core decks and the block bench now set reltol to 1e-5, abstol to 1e-14 and vntol to 1e-8.
Tighter values, reltol 1e-6, made the supply sweeps fall back to a transient operating point at nearly every step and were dropped.
