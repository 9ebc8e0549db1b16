Design failures
===============

Each design failure met while building the regulator, with its cause and fix, and each recorded
attempt at a limit that is still missed. Figures name the run that made them.

Top-level operating point
-------------------------

- The first cut's operating point did not converge at typical. The pseudo-resistor midpoints of
  the VXL and EAOL low-passes were held only by leakage, and ngspice fell back to a transient
  operating point that reported VOUT at -2.3 V. Every bench now turns that fall-back off, so such
  a run fails instead of measuring a false state.
- The reworked blocks still did not converge together. Swapping one block at a time for a
  behavioural stand-in showed three causes:

  * MN1's cascode with its gate on the driver's vcn bias. With its gate on VIN (where it runs in
    triode) the operating point converged. This leaves MN1 uncascoded in effect, which is open.
  * The VXL low-pass built as a weak-inversion triode PMOS whose gate a 40 nA replica set. It is
    now a 16 MOhm rhigh resistor with 10 pF.
  * The EAOL low-pass built as a weak-inversion gm-C follower with a 0.8 nA tail. It is now a
    16 MOhm rhigh resistor with 20 pF, which moves the corner from 80 Hz to about 500 Hz in the
    low range.

- With those changes the high range converges at every load tried at typical, but some loads of
  the low range and of fast_cold still do not. A stand-in for the feedforward amplifier makes
  every load converge, and ngspice reports its fold and mirror nodes (nanoamp currents) as the
  ones that fail. Raising its first-stage floors tenfold, gmin, iteration limits, KLU and nodesets
  on XD and VOUT did not help. This is open, and the rows it voids are in signoff/pending.

Output accuracy
---------------

- The error amplifier's gain is held near 27 dB by the loop's gate-pole bound. EAO must move by
  about 0.3 V as MN1's current goes over three decades from 10 uA to 20 mA, so VOUT moves by about
  1.5% over the load range. The amplifier balances where MN1 carries its 20 mA current, so the
  error reaches +1.9% at the light loads at typical (regulation, typical, 1.45 V). Centring the
  balance on the middle of the load range in decades would halve the largest error. Open.
