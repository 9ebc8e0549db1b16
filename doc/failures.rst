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

- With those changes the high range converged at every load tried at typical, but some loads of
  the low range did not. A stand-in for the feedforward amplifier made every load converge, and
  ngspice reported its fold and mirror nodes as the ones that failed. Raising its first-stage
  floors tenfold, gmin, iteration limits, KLU and nodesets on XD and VOUT did not help. The cause
  was the Ix sink's cascode, whose gate sat on VOUT and closed a second loop through the output.
  It now takes a stacked-diode bias near 1.4 V, and every load converges at typical in both
  ranges at 1.45 and 1.65 V.
- At the cold corners some loads of the low range still did not converge. The range level
  shifter pulled rb up through a mirrored current source that carried no current in the low
  range. A resistor pull-up (2 MOhm rhigh) cut the failures at fast_cold and 1.45 V from eight
  loads in sixteen to one, but at fast_cold and 1.65 V about half still failed with any pull-up
  tried. A larger gmin (up to 1e-10 S) did not help. Shunts of 10 GOhm on every internal node of
  one block at a time, or on the core's bias, range and signal nets, did not help either. A
  100 GOhm shunt from every node to ground (ngspice's rshunt option, at most 12 pA a node) made
  every load of every bench converge at the five corners (CI run of commit cf5e864) and moved no
  figure at typical by more than 0.02 dB or 0.02%. Every bench now runs with it, set once in the
  sign-off configuration.
- 6 of the 40 mismatch samples at slow_cold still did not converge in psrr_high, and 7 in
  regulation. Nodesets at the core's nets and the driver's internal nodes made one failing
  sample converge only with the nominal solution to seven digits, and rounded values did not, so
  they were not kept. Plain Newton first, fixed gmin or source steps (20 to 100), higher
  iteration limits, KLU, a looser or tighter gmin and a 10 GOhm shunt did not help either. The
  log's last iterate showed the cause: the 20 mA load, an ideal current sink, had pulled VOUT to
  -22.9 V while the pass device was off, and Newton did not come back from there. A diode from
  ground to VOUT in the bench fixture stops the sinks near -0.7 V and is reverse-biased in every
  result. With it, every sample converged (psrr_high at slow_cold, 40 samples, signoff sim of
  commit d3bf4fb's fixture).
- A few samples of the release, regulation and light-load benches still find no operating point.
  In regulation sample 2 at slow_cold, a DC sweep of the load in 0.1 mA steps from 0.1 mA (each
  point starting from the last) stayed on a state with XD at ground and VX high, then failed near
  1.7 mA where XD left ground. A nodeset on XD, VX and VOUT did not help light-load sample 22. The
  sweep was not kept, because it changed nothing for those samples. These samples keep the own
  rows release_peak and regulation_mismatch_10u pending.
- The start-up run stopped at fast_cold with a timestep too small just after the 10 us corner of
  the VIN ramp, and again after the corner was rounded over 2 us. The ramp is now a raised
  cosine over 10 us.


Rejection at 1.45 V
-------------------

rejection_high_band asks for 50 dB from 10 kHz to 1 MHz at 20 mA and 1.45 V at every corner. The
least value sits between 0.7 and 0.9 MHz, where the feedforward path adds about 15 dB against
34 dB at 100 kHz. Attempts, each judged with psrr_high at typical and 1.45 V:

1. The assembled design (commit c288455): 49.3 dB at typical, 47.7 dB at slow_hot, 52.5 dB at
   typical and 1.55 V (signoff run of that commit).
2. The error amplifier's mirror widened eightfold so that it balances in the middle of the load
   range: 47.4 dB. The folding branches are no longer balanced at 20 mA, so less of the supply
   ripple cancels in the amplifier. Not kept.
3. The unit finger lengthened from 0.4 to 0.5 um for a higher Aint: 47.8 dB, with the feedforward
   share at 1 MHz down from 15.4 to 13.8 dB. Not kept.

4. The error amplifier reworked (commit 69977f4): its gain resistor returns to a replica of MN1
   instead of the mirror gate, so a common-mode change in its fold and tail currents stays off
   EAO, its bias sinks and sources are cascoded and fed from a low-passed copy of IBIAS, and its
   fold cascodes sit in their own wells. Its input-referred supply figure went from -67.5 to
   -84.0 dB at typical and from -63.5 to -73.9 dB at slow_hot (error amplifier testbench), and
   rejection_high_band rose to 50.6 dB at typical and 49.4 dB at slow_hot (psrr_high, signoff
   sim, schematic pass array).

The regulated diode of the plan came later, with the wire estimates between blocks (below).

Output accuracy
---------------

output_accuracy asks for 1.5% over both ranges' loads at every corner. The error amplifier's gain
is held near 27 dB by the loop's gate-pole bound, and EAO must move by about 0.3 V as MN1's
current goes over three decades from 10 uA to 20 mA, so VOUT moves by about 1.5% over the load
range at typical and more at the hot corners. The amplifier balances where MN1 carries its 20 mA
current, so the error reaches +1.9% at light loads at typical and +3.1% at fast_hot (signoff run
of commit c288455). Attempts:

1. The amplifier's mirror widened eightfold so that it balances where MN1 carries about 5 uA:
   the largest error at typical fell to 0.86% (regulation, typical, 1.45 V), but rejection fell
   by 2 dB (attempt 2 above). Not kept, because rejection_high_band is the tighter row.

2. The error amplifier's rework (attempt 4 above) also moves its balance point: EAO now rests at
   the gate voltage of an MN1 replica at 5 uA, the middle of MN1's range on a log scale, so the
   load-regulation error is centred. The largest error fell to 0.77% at typical, 1.04% at
   slow_hot and 1.26% at fast_hot (regulation, signoff sim, schematic pass array).

The start-up settling row failed for the same reason: at 100 uA and 10 uA VOUT settles outside
1.2 V plus 1.5%.

Release with mismatch
---------------------

The release bench (20 to 0.1 mA in 1 us, 1.65 V) with 40 samples at slow_cold, in the CI run of
commit 99a9702, left VOUT at VIN in 3 samples (13, 18 and 28) about 1 to 2 ms after the release.
A probe run of sample 18 showed the sequence. For the first millisecond VOUT sits 6 mV low, G is
near 1.04 V and the pass device is almost off. Ix falls with EAOL (0.89 to 0.79 V), and XD drifts
55 mV above VOUT, because the feedforward amplifier's tail follows Ix down to its floor and is too
weak to follow. Then VX falls to 0.27 V while VXL, on its 0.16 ms low-pass, stays at 0.65 V, so
m x MI sinks more from G than MJ sources. The error amplifier has turned MN1 off, so nothing
opposes it, G falls to 0.63 V and VOUT rises to VIN. The feedforward amplifier reinforces the
climb, because its VOUT input rises with the output. MJ's 25% excess holds only while VX and VXL
agree.

The fix is a standing pull-up on G, a 0.25 uA copy of IBN from VIN (commit 218750c), which keeps
MN1 conducting at the lightest load, so the error amplifier keeps control of G when the mirror
outruns MJ. With it no sample climbs: 38 of 40 samples stay within 0.82% of 1.2 V after the
release, and 2 find no operating point (signoff sim of the release bench at slow_cold, 40
samples). After the soft start's clamp and capacitor changed (commit 46c59dc), the CI run of
commit 4f30268 found 5 samples without an operating point, and sample 7 rose 13.2% above 1.2 V
after the release before it settled at 1.24%. The other 34 stayed within 0.49%.

The release and light-load benches now fall back to a 3 ms power-up transient where Newton, gmin
and source stepping all fail, and fail the run if VOUT still moves after it (by more than 0.05%
over 200 us for the light-load bench, between 2 and 19 us before the release for the release
bench). Every sample then gives a figure. regulation_mismatch_10u is met over 40 samples at
slow_cold (-0.27% to +0.68%, the two former failures at -0.11% and +0.65%), and the release bench
leaves sample 7 alone outside the row (signoff sim of both benches, 40 samples, on the work tree of
commit f762722).

A probe of sample 7 showed the next failure. Before the release XD sits 27 mV above VOUT, the
feedforward amplifier's offset in this sample. After it, XD climbs slowly while VX rises from
0.77 to 0.92 V, short of the level that would bring MR's current down to Ix at 0.1 mA, and at
1.9 ms XD reaches VIN. The amplifier then lets VX fall to 0.74 V while VXL stays at 0.9 V, the
mirror outruns MJ, G falls to 0.78 V and VOUT rises to 1.36 V at the end of the 2 ms run. Attempts
on that sample, each a signoff sim of the release bench with 40 samples at slow_cold and the
feedforward amplifier's layout rebuilt to match:

1. The standing 0.25 uA pull-up on G described above: sample 7 peaks at 13.2%, the others stay
   within 0.49%. Kept.
2. The first stage's tail floor five times stronger (20 nA, and 35 nA for its reference), so the
   amplifier follows XD faster at light load: sample 7 climbs to VIN (37.5%). Not kept.
3. The Ix floor raised from 0.1 to 0.4 uA, so the replica needs less gate drive at light load:
   samples 7 and 9 climb to VIN. Not kept.
4. The tail floor alone five times stronger (20 nA): sample 7 peaks at 19.1%. Not kept.
5. The reference floor alone five times stronger (35 nA), for five times the folding current:
   sample 7 climbs to VIN. Not kept.

Probes of sample 7 under attempts 4 and 5 show VX rising at the same rate as before, about
0.1 V/ms, in step with EAOL's fall, while XD still drifts away from VOUT. Neither the first
stage's tail nor its folding current limits VX, so stronger floors do not help, and the cause lies
in how the replica loop holds XD while Ix falls, which has not been found. The row stays pending
with 13.2% as its best figure.

Start-up settling at 10 uA
--------------------------

startup_settling asks VOUT to stay within 1.5% of 1.2 V from 200 us after the start of the VIN
ramp. At 10 uA in the low range it was still outside at the end of the 400 us run at four corners
(CI run of commit 99a9702). Probe runs at typical showed two causes.

- VOUT overshot by 22 mV as it reached 1.2 V, while the pass device still carried about 180 mA
  of inrush into the 1 uF capacitor and the low-range error amplifier needed about 0.5 us to turn
  MN1 off. Only the 13 uA load and divider current discharge that capacitor, at about 13 mV/ms.
- Between 300 and 900 us after power-up Ix rises with EAOL and VX falls, VXL lags VX by about
  72 mV, and the mirror then sinks more from G than MJ sources. MN1 was already off, so VOUT rose
  again to 1.222 V near 1 ms. The 400 us bench did not show this.

Attempts, each judged with the startup bench at typical:

1. A soft start, VREF reaching the input pair through 16 MOhm and 2 pF: no overshoot, but the
   bump near 1 ms still took VOUT to 1.222 V, and leakage dropped the reference by 1.4 mV.
2. A soft start of 4 MOhm and 6 pF with its clamp's well on VIN, and VXL's resistor cut to 4 MOhm
   (4 kHz corner): settling 103.8 us, but rejection at 100 kHz and 1.45 V fell from 62.6 to
   55.2 dB and rejection_high_band from 53.5 to 52.1 dB. Not kept.
3. The same soft start with VXL as drawn, and the 0.25 uA pull-up on G of the release fix:
   settling 104 us at typical, 153 us at slow_cold, 123 us at slow_hot, 78 us at fast_cold and
   63 us at fast_hot (signoff sim of commit 218750c). Kept.

The soft start costs about 0.2 mV at the reference from the clamp's leakage through 4 MOhm.

The soft start broke the error amplifier's supply budget of -70 dB input-referred. Its clamp, a
PMOS with gate and well on VIN, coupled VIN into the 6 pF filtered reference node, and the
figure went from -84.0 to -69.2 dB at typical, -65.1 at slow_cold and -66.8 at fast_hot (error
amplifier testbench, cells of commit 52e4097). The top-level rejection rows did not move by more
than 0.1 dB. Attempts, judged with the same testbench:

1. The clamp's well on its source: -59.6 dB at typical, because the gate then couples into the
   node through the channel. Not kept.
2. The clamp at its least size (0.3 by 0.45 um), well on VIN: -72.3 dB at typical, -66.6 at
   slow_cold and -69.3 at fast_hot.
3. The least-size clamp with the filter's capacitor tripled to 18 pF (three 6 pF plates) and
   its resistor cut to 1.3 MOhm, the same 25 us: -75.9 dB at typical, -67.6 at slow_cold, -67.6
   at slow_hot, -74.7 at fast_cold and -71.3 at fast_hot, worst of both ranges. Start-up settles
   in 147 us at worst (slow_cold) and rejection_high_band is 51.5 dB at slow_hot (signoff sim of
   startup and psrr_high at the five corners). Kept. The budget is still missed at the slow
   corners, where the low range's gain at 1 MHz is lowest.

Start-up overshoot
------------------

A working run of the startup bench with ff transistors at -20 C and 1.65 V but typical resistors
and capacitors (a crossing outside the five corners, circuits of commit cca9781) overshot by 5.3%
at 1 mA. The start-up of the current design approaches 1.2 V from below through the soft start,
but that crossing has not been run again on it.

Behavioural model
-----------------

- The first model runs converged to a false operating point. Newton did not converge from zero,
  ngspice fell back to a transient operating point, and the result it printed had VOUT 2.7 mV low
  and EAOL 0.26 V below EAO, because the 1 uF output and the 0.35 ms EAOL low-pass had not
  settled. The model deck now sets a nodeset on VIN and VOUT from the characterised operating
  point, and the command bench fails any run whose log shows that source stepping failed.
- With the operating point right, the model's AC rejection at typical disagreed with a DC sweep of
  the same model: 51.99 dB at 0.1 mHz against 53.0 dB from the DC sweep, and 55.2 dB at 1 MHz
  against 57.3 dB from the same parameters solved as a linear network in Python. The internal node
  voltages of the AC run showed that VX ignored the EAOL node and the remainders' low-pass states,
  while each state held its right value. A contribution that read all the remainder terms of VX
  lost those Jacobian entries after OpenVAF compiled it, and a contribution with the terms of one
  port alone kept them. Each port's remainder now sits on its own internal node, summed on
  another. After that AC at 0.1 mHz matched the DC sweep (2.23e-3 against 2.24e-3 V/V) and the
  model's rejection at 1 MHz came within 0.6 dB of the transistors at the five corners (signoff
  sim of the model bench on commit ab6b96b).
- A fault for the model was first sought in the injection mirror. Its input unit drawn with three
  fingers instead of two (m of 8/3 instead of 4) moved rejection at 1 MHz by less than 0.3 dB in
  the model and in the transistors, and the least rejection from 10 kHz to 1 MHz by less than
  0.7 dB at slow_hot (signoff sim of the model and psrr_high benches on a patched copy), so no row
  catches it. The design is insensitive to m at these loads because the gate node's own
  capacitance carries most of the supply signal at 1 MHz. The planted fault is the VXL capacitor
  returned to GND, which drops rejection at 1 MHz to 28 to 31 dB in both.

Wire estimates between blocks
-----------------------------

The nets between blocks (XD, VX, G, EAO, FB, the range and bias lines) had lost their wire
estimates when the pass array and the feedforward amplifier were drawn. With them back in
bodvane_core the feedforward loop fell to 40.5 degrees at typical and 36.9 at fast_hot, and to
30.1 degrees with the XD estimate doubled, and rejection_high_band fell from 51.5 to 49.0 dB at
slow_hot (signoff sim of ffamp_loop and psrr_high, drawn blocks extracted, commit 1a0717d).

- The compensation capacitor went from 40 to 116 fF. With the other changes of this round the
  feedforward loop holds 56.3 degrees at fast_hot and 47.1 with the XD estimate doubled (signoff
  sim of ffamp_loop at five corners, commit a828301).
- Zeroing the estimates one at a time in a probe of psrr_high at slow_hot showed VX (about 1 dB)
  and the error amplifier's IBN line (about 1 dB) as the costly ones. The IBN line is a PMOS gate
  line referred to VIN, so its capacitance to ground held the gates still while VIN moved. A 1 pF
  capacitor from IBN to VIN inside the amplifier brought rejection_high_band at slow_hot from 49.0
  to 49.6 dB (signoff sim of psrr_high, commit 7c9bf4b work tree).

Rejection margin with the wiring between blocks
-----------------------------------------------

The own row rejection_high_band_margin asks for 53 dB least in band at every corner at 1.45 V.
Attempts, each judged with psrr_high at 1.45 V:

1. A regulated diode for MD. MD's drain is the summing node G, and a two-mirror loop (MDL, MA,
   MEL, MO) with a gain of about 3 drives the pass gate. The least rejection in band at slow_hot
   rose from 49.3 to 51.5 dB and at typical from 51.3 to 54.6 dB, and 10 MHz rejection fell to
   42.5 and 40.6 dB (drawn blocks extracted, feedforward amplifier of commit 1a0717d). The gate
   carries about 11 pF at 20 mA, not the 30 pF of the plan, so the plain gate pole already sits
   near 5 MHz and the regulated diode gains less than its loop gain. Kept, with the changes
   below.
2. The compensation's feedthrough against the capacitive terms. Cc of 40, 116, 216 and 1014 fF
   gave 49.68, 49.62, 49.53 and 49.03 dB at typical (probe runs of psrr_high, schematic), so the
   feedthrough does not offset the capacitive terms in this amplifier. Not kept.
3. The error amplifier's IBN bypass (above), 0.6 dB at slow_hot. Kept.

With all three and the final feedforward amplifier the row reads 51.0 dB at slow_hot and 52.5 dB
at slow_cold, and 53.7 to 56.3 dB at the other corners (signoff sim of psrr_high at five
corners, commit a828301). The high range's Ix sink was set by a sweep at typical (half-finger
units of MN1: 3 units 49.74 dB, 4 units 49.39 dB) and at slow_hot (3 units 47.52 dB, 4 units
47.97 dB), and 4 units are kept for the worst corner. Raising MP's Aint, the plan's remaining
lever, needs the pass array redrawn and was not tried.

4. The error amplifier's output pole. EAO's pole sat at 844 kHz at slow_cold and 20 mA (the
   -45 degree point of EAO against FB), right at crossover. The high range's pair current was
   tripled (7.5 to 23 uA) with the gain resistor cut from 275 to 99 kOhm (30.9 dB against 30.1),
   which moves the pole to 1.92 MHz. With the divider of the noise work (below) the row reads
   53.4 dB at slow_hot, and 55 to 59 dB at the other corners (signoff sim of psrr_high at five
   corners, commit 209e857). Met.

Output noise
------------

The noise bench (.noise at the die's VOUT, high range, 20 mA, typical) read 71.8 uV rms from
10 Hz to 10 MHz and 384, 156, 67 and 37 nV/rtHz at 1 kHz, 10 kHz, 100 kHz and 1 MHz (signoff sim,
commit d758697). Per-device contributions from ngspice's noise summary, integrated over the same
band, on probe copies of that deck:

- the divider, 48.0 uV rms (45% of the power), of which the top 100 kOhm unit 41.6 uV;
- the error amplifier, 52.9 uV rms: the input pair 25.9 and 25.3 uV (flicker noise up to about
  100 kHz), the soft start's resistor 20.3 uV, the high range's fold sources 15.8 uV each, its
  mirror 12.2 uV each;
- the bias distributor, 7.6 uV.

Changes, each judged with the noise bench at typical:

1. The divider gains a second string of four 12 kOhm units in parallel in the high range, cut off
   in the low range at its tap and its foot by switches driven from VOUT (a foot switch alone left
   the top unit hanging between VOUT and FB and moved the low range's output to 0.96 V). The
   divider's share fell to 16.4 uV and the total to 55.4 uV rms and 51.6 nV/rtHz at 100 kHz. A
   tap switch gated straight from RHB put its ripple on FB in the low range (rejection at
   100 kHz 67.5 against 64.0 dB), so the gates are driven from VOUT.
2. The error amplifier's input pair grows from 40/0.5 to 120/1 um for its flicker noise, with
   the tripled high-range current above, and the soft start holds 36 pF with 0.67 MOhm (the same
   25 us). The amplifier's share fell to 29.9 uV. Four times the current with the old input
   cascodes put the pair in triode and gave 88.0 uV; four times with the old small pair gave
   61.9 uV.

Together: 34.3 uV rms, and 205, 90, 30.6 and 18.9 nV/rtHz at 1 kHz, 10 kHz, 100 kHz and 1 MHz
(signoff sim of the noise bench, commit 209e857, and the CI run of commit c301c34). Quiescent
current at typical rose to 240.5 uA in the high range; the low range reads 46.1 uA (the new
string is off there).

The reworked amplifier is worse on its own supply figure. Its input-referred supply gain is
-63.5 dB at typical in the low range and -64.2 dB in the high range, against -75.9 dB before
(error amplifier testbench at typical, cells of commit 209e857; the other corners were not run).
The regulator's rejection rose at the same time, so the figure stays listed in signoff/pending
and its cause has not been probed.

Derated output capacitor
------------------------

With 0.7 uF the loop had 39.4 degrees at 20 mA at slow_cold, where 1 uF gave 48.2 (loop bench,
commit d758697). The error amplifier's pole at 844 kHz was the cause. With it at 1.92 MHz the
least margin at 0.7 uF over both ranges and five corners is 47.4 degrees (slow_cold, 2 mA in the
low range) and the high range holds 48.3 there (signoff sim of the loop bench, commit 209e857).
The lower divider resistance added about 3 degrees on its own (42.5 degrees with the old
amplifier).

Extracting the error amplifier, driver and bias distributor took that margin down to 44.6
degrees (slow_cold, 2 mA in the low range; clean-clone CI run of cb74ae9). In the low range EAO
is loaded by the 870 kOhm gain resistor, and the drawn amplifier put 59 fF of its own wiring on
EAO, most of it on the EAO spine and its drop track below the soft-start capacitors to xgain.
One attempt: xgain turned on its side beside the EAO cascode and the spine stopped at the mirror
row, which left 11 fF. The least margin rose to 46.8 degrees and psrr_high at slow_hot to 51.13
dB (signoff sim of the loop and psrr_high benches, commit 2c1f8c2), and the macro's in-band
rejection to 49.4 dB at slow_hot. The iq bench was not run on it, and in the CI runs of 438b906
and 5efe9d7 it found no operating point at typical, so quiescent_high and quiescent_low had no
value. The change was taken back and the row stays pending.

Start-up from a slow supply
---------------------------

A VIN ramp of 2 ms at 1 mA and each range's lightest load overshoots 1.2 V by 0.45% at most
(fast_hot) on the current design, so no clamp of EAO was added (signoff sim of the startup bench,
commit c301c34 work tree). The runs needed two numerical fixes: with a 500 ns step the fast_cold
runs stopped on a timestep too small, and with the reworked error amplifier they stopped again as
VOUT came out of dropout at 200, 100 and 50 ns. A truncation tolerance of 1 on the slow ramp lets
every corner finish.

Regulated diode at light load
-----------------------------

- With 3 pF from G to the pass gate (for 10 MHz rejection) the main loop had -13 degrees at
  10 uA at slow_hot, with a second 0 dB crossing at high frequency. With 1.5 pF it has 83.7
  degrees and 30 dB of high-frequency gain margin there, and 10 MHz rejection reads 41.6 dB least
  (fast_cold), against 42.6 dB with 3 pF (signoff sim of loop and psrr_high at five corners,
  commit a828301).
- With MO's source at 3 uA in the low range the pass gate slewed too slowly behind the 10 us VIN
  ramp. At 10 uA at fast_cold VOUT reached 1.44 V and then fell at the load's 16 mV/ms, and the
  startup bench reported only 0.52% of overshoot because it measured against the final VOUT.
  With 6 uA in the low range every corner settles within 150 us, and the startup bench now takes
  its overshoot against 1.2 V (signoff sim of startup at five corners). 12 uA also worked but
  raised quiescent_low to 52.6 uA.
- The fast_hot start-up run at 10 uA then stopped on a timestep too small at 9 us. The startup
  bench holds its step to 50 ns, and the run completes.

Release and the bound on the injection
--------------------------------------

Sample 7 of release_peak did not peak at 13.2%: VOUT was still rising when the 2 ms run ended and
reached VIN at 2.04 ms. The feedforward amplifier's NMOS mirror (1 by 2 um bottom devices) lost
its ratio at the Ix floor, the first stage ran out of its tail, VX collapsed, and the injection
mirror sank 249 uA from G against the 0.25 uA pull-up.

The mirror's bottom devices are now 2 by 8 um fingers (the same W/L, four times the area), and
the release bench runs 6 ms and fails when VOUT moves by more than 0.5 mV over its last
millisecond. All 40 samples at slow_cold and 1.65 V stay within -0.63% and +0.81% of 1.2 V
(signoff sim of release, 40 samples, commit b51c36b work tree), and the release at the five
corners without mismatch peaks at 0.52% at most (fast_hot, commit a828301 work tree).

The bound keeps a railed VX from sinking more from G than the error amplifier can oppose.
Attempts, each on the driver alone:

1. A tracking limit in series with MI's branch, a follower with its gate from a replica of MJ on
   VXL. The replica needs about 1.5 V at slow_cold and 1.45 V, so the limit clipped normal
   operation (MI at 0.37 uA, VOUT at 1.175 V). Not kept.
2. A diode into G. MJ and the mirror's output cascodes meet at a node of their own, and only
   their difference reaches G through a wide PMOS diode (120 unit fingers). With VX forced to
   -0.12 V after the release VOUT stays within 0.93% of 1.2 V, where the plain driver let it
   climb to VIN. With the plain MD diode the in-band rejection held (49.27 against 49.31 dB at
   slow_hot). With the regulated diode G sits near 0.70 V, MJ keeps only about 0.25 V of drain,
   and rejection_high_band fell from 51.2 to 47.6 dB at slow_hot and from 52.6 to 48.5 dB at
   slow_cold (48.9 and 49.4 dB with the diode's well on its own source). Not kept.
3. A common-gate rectifier into G. MJ and the mirror still meet at nj, and xrc (20 units) passes
   their difference into G with its gate a replica's source-gate voltage below G, so it carries
   at most about 0.1 uA back from G and leaves MJ 0.6 V of drain at slow_cold and 1.45 V. Alone it
   stopped the runaway, but VXL followed the railed VX, MJ sourced about 1 mA into G and VOUT sagged
   2.4%. An NMOS follower from the pass gate now holds VXL within a threshold of it. With VX forced
   to -0.12 V after the release VOUT stays within -0.59% and +0.17% of 1.2 V at slow_cold and
   1.65 V (probe runs of the release deck), the in-band rejection costs 0.23 dB at slow_hot and
   0.10 dB at slow_cold (signoff sim of psrr_high at 1.45 V), and the first 8 release samples at
   slow_cold stay within 0.38%. Kept.


Drawn blocks against the schematic
----------------------------------

The error amplifier, gate driver and bias distributor were drawn, and their extractions cost
supply rejection that their schematics did not have. Figures are the least rejection from 10 kHz
to 1 MHz at 20 mA, typical and 1.45 V (signoff sim of psrr_high with one block extracted), and
the error amplifier's input-referred supply gain (its own ea_alone bench).

* Bias distributor, 56.9 dB on the schematic, 54.5 dB extracted. Cause: ibias_ea, the low-passed
  IBIAS copy for the amplifier's branches, ran beside VIN (8.1 fF onto its 1 pF), and the bias
  outputs beside pg, pm and pcas. 1. Spines and row tracks reordered, 56.41 dB. 2. A GND line
  between the ncd and pcd leads, 56.43 dB, kept. 3. A GND line between IBIAS and ibias_ea with a
  new track order, 55.53 dB, not kept.
* Gate driver, 55.3 dB extracted. Cause: a few fF onto EAO (EAO to GATE 3.1 fF, to VINF 3.0 fF,
  to VIN 1.7 fF); the large supply couplings moved the figure by under 0.01 dB each. 1. Grounded
  Metal3 lines beside the EAO spine, 56.24 dB. 2. EAO's row track on Metal1 under grounded
  Metal2, 56.33 dB. 3. A GND line between the na and nj spines, 56.38 dB, kept.
* Error amplifier, -63.5 dB on the schematic, -39.4 dB as first drawn, against -65 dB. With only
  the capacitances to ground kept the drawn block reads -66.9 dB, so the loss is coupling between
  its nets. Four changes while drawing (quiet nets behind a GND spine, matching neighbours for the
  fold nodes, VIN shields beside IBN, the RH track moved) reached -52.5 dB. 1. Fold-source tracks
  in a symmetric order, -58.6 dB high range (-52.6 dB low range). 2. The VIN well extended under
  those tracks, -59.6 dB high range and -54.1 dB low range, kept. 3. casc_n and casc_p spines
  swapped, -57.9 dB, not kept. The worst corner is fast_hot at -50.7 dB in the low range, where the
  high fold nodes float at VIN. The row stays pending.

The whole macro, with these blocks extracted, gives 48.1 to 50.9 dB over the corners against the
specification's 50 dB (macro_psrr, signoff run of the macro configuration), so
macro_rejection_high_band stays pending and the four blocks are not yet extracted in the
regulator's rows.

Pass array redrawn with XD dummies
----------------------------------

The first redraw for the matching review put one MR finger in each of the two middle rows, so
each finger needed two dummies tied to XD on its drain side. The pass array passed DRC, LVS and
its dropout row, but in the regulator's CI run the ripple bench at fast_cold found no operating
point and the startup bench stopped on a too small time step at the end of the 10 us ramp.
Deleting the XD dummies from the merged netlist alone brought the ripple bench back (65.2 dB).
Fix: five rows of 320 fingers, both MR fingers on one drain in the middle row, VINF dummies only.
Both benches then met their rows at fast_cold (ripple 65.2 dB, start-up 75 us).


Every block extracted in the regulator
--------------------------------------

With the error amplifier, driver, bias distributor and divider extracted beside the pass array
and the feedforward amplifier, the least in-band rejection at 20 mA and 1.45 V fell to 49.95 dB
at slow_hot against the specification's 50 dB (signoff sim of psrr_high at five corners on commit
4a2f30e, 51.6 to 53.5 dB elsewhere). One block extracted at a time at slow_hot gave 50.7 dB for
the error amplifier, 52.9 for the driver, 53.1 for the bias distributor and 53.4 for the divider,
against 53.4 dB with all four on their schematics. Cause: the wiring on the error amplifier's fold
nodes (about 95 fF on each, half of it to IBN on the high-range pair) put a pole near its unity
gain frequency, which fell from 29 to 20 MHz in the high range at slow_hot (ea_alone). The
attempts, each a psrr_high run at slow_hot:

1. Error amplifier rows reordered so the fold sources sit beside the input row (fold spines 118
   to 55 um), fold track, spine and drop pitches widened. 50.24 dB, unity gain at 22.5 MHz.
2. The tail switch beside the low-range tail and the PMOS cascode bias tracks away from IBP and
   EAO. 50.75 dB, 22.6 MHz, supply gain -62.1 dB at slow_hot. Kept.
3. The wire estimates between blocks replaced by each net's capacitance in the assembled macro
   (make wire-caps), which are smaller on every net but IBP_EA. 50.99 dB, kept.

The specification's row is met with 1.0 dB to spare. The project's own 53 dB margin row is not:
with the error amplifier's schematic in place of its extraction the regulator reads 51.5 dB at
slow_hot, and removing all of its wiring capacitance 51.6 dB, so the last 2 dB needs a change of
circuit. The row stays pending.

Magic's netlists of the error amplifier, bias distributor and driver hold about 570 fingers
between them, and every regulator bench ran three to six times longer with them (a loop run at
typical took 543 s where it took 133 s). Their parallel fingers are now merged as the pass
array's are; the least in-band rejection moved by 0.02 dB and a psrr_high run at typical took
14 s. The model bench named the driver's devices, which the extraction numbers, and now finds
them by their terminals, summing the fingers where they are not merged.

Coupling fault for the assembled macro
--------------------------------------

A layout fault was sought that keeps every connection, so that signoff extract still writes the
macro's merged netlist, and that moves a rejection row through coupling. The EAO track was moved
from the quiet group to the top of the channel, between the upper GND track and VIN, with the same
pins. EAO then couples 40.5 fF to VIN against 1.5 fF as drawn (merged extraction of a patched
copy), and the patched macro passes DRC. At 1.45 V the low-range rejection fell from 60.77 to
54.83 dB at typical and read 57.66 dB at slow_hot, and the 10 MHz rejection fell from 47.45 to
46.73 dB at typical (signoff sim of macro_psrr), so no row catches it.

A unit AC current injected on each channel net of the unpatched extraction (typical, 1.45 V)
shows why. To take a row to 40 dB on its own, the coupling from VIN must reach about 155 fF on
FB or 300 fF on EAO in the low range, and about 185 fF on FB or 330 fF on EAO at 10 MHz in the
high range. Every other channel net needs picofarads. A Metal4 track beside another at the
channel's 0.8 um spacing couples about 62 aF per um, so even the longest quiet track (EAO, about
640 um) stays near 40 fF. FB runs only 97 um, between the divider and the error amplifier, where
there is no VIN track. The second macro fault is therefore a wrong join, the replica's drain (XD)
on the VOUT strap, drawn in the core schematic as well so that the extraction is still written.

The whole macro's in-band rejection
-----------------------------------

The merged extraction of the assembled macro reads less in-band rejection at 20 mA than the
regulator with the same blocks extracted and its wiring annotated to ground (macro_psrr against
psrr_high, both at 1.45 V).

1. Assembly of commit 8e5793f, with the layout repairs of the error amplifier, driver and bias
   distributor above: 48.1 dB at slow_hot, 49.8 dB at typical.
2. The error amplifier's fold wiring redrawn (attempts 1 and 2 of the section above): 49.2 dB at
   slow_hot, 49.5 dB at fast_hot and 50.7 dB at typical (CI run of cb74ae9), where psrr_high reads
   51.0 dB at slow_hot.

The 1.8 dB between the two is coupling that the annotation to ground does not carry, inside the
blocks to the channel above them or between channel tracks. Coupling from VIN is under 1.5 fF on
every channel net, so the remaining candidates are the blocks' own nets under the channel. The row
stays pending.
