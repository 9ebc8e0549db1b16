# Bodvane

Bodvane is a low-dropout regulator hard macro on IHP SG13G2. It makes 1.2 V from a noisy 1.45 to
1.65 V buck rail for a PLL and clock-recovery supply, at loads from 10 uA to 20 mA in two ranges,
into an external 1 uF capacitor. Its PMOS pass device is driven through a 1:400 current mirror,
and the supply ripple that leaks through the pass device's drain conductance is cancelled by an
adaptive feedforward path: a replica slice of the pass device, held at the output voltage by the
feedforward amplifier, makes a gate signal of vin(1 + 1/Aint) at every load, and an injection pair
adds it to the pass device's gate.

MD's diode connection is regulated: MN1 and the injection pair sum their currents at MD's drain,
and a two-mirror loop with a gain of about 3 drives the pass gate from there, which lowers the
gate's impedance and raises its pole. RANGE switches the error amplifier's bias, the regulated
diode's bias and the Ix sink's ratio (four half-finger units of MN1 in the high range, three in
the low range), and Ix leaves out a replica of the standing pull-up on G.

For a quiet VCO supply the divider carries a second, 48 kOhm string in the high range, cut off
in the low range by switches driven from VOUT, and the error amplifier's input pair is large and
runs at 23 uA in the high range, which also keeps its output pole near 2 MHz for a derated 0.7 uF
output capacitor.

At power-up the reference reaches the error amplifier through a 25 us soft start, so VOUT rises
to 1.2 V from below with no inrush overshoot. This holds with IBIAS present as VIN rises. IBIAS
applied later bypasses the soft start, whose node has already reached VREF by then, so VOUT
overshoots 1.2 V before it settles. A standing 0.25 uA pull-up on MD's drain keeps MN1
conducting at the lightest load, so the error amplifier keeps control of the gate when the
injection pair's low-pass lags after a power-up or a load release.

```
 VIN ──┬──────────────┬────────────────────────────┐
       │ MD (4 units) │ MP (1600 units)            │ VINF (tied to VIN)
       │  gate ── pass gate ┤                      ├── MR replica (2 units) ── XD ── Ix sink (EAOL)
       │   ▲ regulated diode└── VOUT ── 1 nH ── 1 uF      ▲ VX                 ▲
       ├── G (MD drain)        │                   └── FF amplifier (XD against VOUT) ──┘
       │  ▲ MJ (VXL)           └── rppd divider ── FB
       │  ▼ m x MI (VX)
       │  ▼ MN1 (EAO)
  VREF ─── error amplifier (VREF against FB) ── EAO ── RC ── EAOL
 IBIAS, RANGE ── bias distributor ── 1 uA sinks and sources, RH and RHB to the error amplifier,
                                       the driver's regulated diode, the Ix sink and the divider
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.45 to 1.65 V | input rail |
| VOUT | output | 1.2 V | regulated output, 1 nH bond wire to 1 uF (10 mOhm ESR, 0.5 nH ESL) |
| GND | supply | 0 V | ground |
| VREF | input | 0.9 V | reference, gate load only |
| IBIAS | input | 1 uA into the pin | master bias current |
| RANGE | input | 1.2 V CMOS | 1 selects 0.1 to 20 mA, 0 selects 10 uA to 2 mA |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The blocks are one SPICE subcircuit a file in cells/: ldo_bias, ldo_ea, ldo_driver, ldo_pass,
ldo_divider and ldo_ffamp. bodvane_core joins them, and bodvane_ldo is the macro. Benches are
plain ngspice decks in benches/, with a bench of each drawn block alone. model/ holds the
Verilog-A model and the command bench that calibrates it from the blocks at each corner, and
scripts/ the sweeps, plots and measurement code, which tests/ checks against signals with known
answers.

## Drawn blocks

Every block is drawn by a short klayout.db script in layout/, which places the kit's PCells and
wires them with plain shapes, and layout/bodvane_ldo.py assembles the macro from the blocks'
layouts. The block scripts take their shape helpers from layout/common/blocks.py, which sits in a
subfolder so that make does not build it as a block. The error amplifier, feedforward amplifier,
bias and divider also use its transistor row builder. The driver keeps a row builder of its own,
because it contacts each gate below its own instance. GDS is built into build/gds/ and never
committed. Each block has its own configuration of kind analog (signoff/ldo_*.toml) with DRC,
LVS, extraction and its locked row on a bench of that block alone, fed by its real neighbours.
The regulator's configuration simulates every block from its extraction. Magic's netlists hold
each finger as a device (1630 in the pass array, about 570 in the error amplifier, bias
distributor and driver together), so scripts/merge_fingers.py merges parallel fingers into one
multi-finger device each, with every wiring capacitor kept, for those four blocks and for the
whole macro's extraction. The merge made a pass array run about 11 times faster. The feedforward
amplifier and the divider are simulated from Magic's netlists: the first has a planted layout
fault that changes its wiring alone, and the second is mostly resistors, which do not merge. The
capacitance of each net between blocks in bodvane_core comes from the assembled
macro's extraction, less what the blocks' own extractions hold (make wire-caps).

| Block | Size (GDS) | Matching |
|---|---|---|
| ldo_pass | 267.6 x 65.8 um (17607 um2) | five rows of 320 MP fingers; MR's two fingers in the middle row's slot with two dummies on each side, centroid on MP's; n-tap ring on VIN, p-tap ring on GND |
| ldo_ffamp | 171.8 x 172.5 um (29629 um2) | input pair and mirrors common-centroid (ABBA), fold pair ABBABAABBA, a dummy finger at each end of every matched group, 20 pF as four MIM plates under one top plate |
| ldo_driver | 169.8 x 186.9 um (31742 um2) | MD, MA, MJ, MDL and MI as 7 x 0.4 um unit fingers in one common-centroid row with end dummies; injection mirror 1 2 b 3 4 4 3 b 2 1; xrc and xrr interleaved in their own well on G |
| ldo_ea | 314.1 x 316.8 um (99513 um2) | input pair ABBAABBAABBA with end dummies; fold sources ABBA, the high-range pair over two rows on one centroid; 36 pF soft start as six MIM plates |
| ldo_bias | 130.7 x 156.5 um (20448 um2) | every mirror copy interleaved with its master in common-centroid rows with end dummies |
| ldo_divider | 85.8 x 107.3 um (9204 um2) | low string as 16 segments ABCDDCBAABCDDCBA, high string ABCDDCBA, dummies at both ends |
| bodvane_ldo (macro) | 1236.7 x 380.8 um (470928 um2) | the six blocks in one row under a Metal4 channel, one track a net, quiet nets nearest the blocks, a GND track between them and VIN; VIN and GND straps on TopMetal2 |

The macro's views are built by make: the GDS (make gds), its LEF abstract (make lef, Magic's lef
write with every pin on its metal and the rest as obstructions), the merged extraction (make
extracted). cells/bodvane_ldo.sv is a black-box SystemVerilog module with the supplies behind
USE_POWER_PINS, and cells/bodvane_ldo.sym an xschem symbol with the subcircuit's pin order.

| Pin | Metal | Side |
|---|---|---|
| VIN | TopMetal2 | strap along the top edge, full width |
| GND | TopMetal2 | strap below the VIN strap |
| VOUT | TopMetal2 | pad over the pass array's drain bar, right end |
| VREF, IBIAS, RANGE | Metal4 | left edge |

![Assembled macro](doc/bodvane_ldo_layout.png)

![Pass array](doc/ldo_pass_layout.png) ![Feedforward amplifier](doc/ldo_ffamp_layout.png)

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit cb74ae9, 2026-12-23, on 8
cores. The whole CI run took 2018 s with every configuration signed off side by side, which is over
the 25-minute budget by 518 s; the regulator's rows alone took 1311 s and its faults 662 s. Every
block is simulated from its extraction and the nets between blocks carry the capacitance of the
assembled macro's extraction, annotated to ground. The regulator's rows, ripple_rejection_typical
included, and the model's agreement are therefore of the regulator with its blocks extracted and
the wiring between them annotated to ground; the whole extracted macro, whose wiring also couples
the nets to one another, reads less rejection from 10 kHz to 1 MHz, as its macro_rejection rows
show. Rejection rows run at 1.45 V at every corner. Rows marked pending are listed in
signoff/pending with their reasons, and the attempts at missed rows are in doc/failures.rst. The
verdicts are SIGNOFF OPEN for bodvane, bodvane_ldo and ldo_ea (pending rows
only) and SIGNOFF PASS for ldo_bias, ldo_divider, ldo_driver, ldo_ffamp and ldo_pass.

Four planted faults are caught in the same run and one is a listed miss. MJ's gate on VX fails
rejection_high_band, the VXL capacitor returned to GND fails the model's model_rejection_1m (both
drawn in the driver's schematic and layout alike), the replica's drain joined to the macro's VOUT
strap fails macro_rejection_low_band, and the replica's source strap drawn onto VIN fails the pass
array's LVS. The Ix sink's gates drawn on EAO cannot be judged while phase_margin_derated misses
without the fault (signoff/pending).

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| rejection_high_band, 10 kHz to 1 MHz, 20 mA | at least 50 dB | 53.4 dB | 51.0 dB, slow_hot | met |
| rejection_high_10m, 10 MHz, 20 mA | at least 40 dB | 46.4 dB | 45.8 dB, fast_cold | met |
| rejection_low_band, 10 kHz to 1 MHz, 1 mA | at least 40 dB | 64.9 dB | 63.9 dB, slow_hot | met |
| rejection_high_10m_stretch, typical, 1.55 V | at least 50 dB | 47.6 dB | typical only | stretch, missed |
| mismatch_rejection_1m, 40 seeds, slow_cold | at least 45 dB | slow_cold only | 51.3 dB, sample 6 | met |
| mismatch_output, 40 seeds, slow_cold | at most 2% | slow_cold only | 0.81%, sample 1 | met |
| output_accuracy, both ranges, 1.45 and 1.65 V | at most 1.5% | 0.66% | 0.86%, fast_hot | met |
| load_step_undershoot, 2 to 20 mA | at most 30 mV | 6.0 mV | 8.4 mV, fast_hot | met |
| quiescent_high, 20 mA | at most 300 uA | 241.5 uA | typical only | met |
| quiescent_low, 2 mA | at most 60 uA | 46.1 uA | typical only | met |
| ripple_rejection_typical, 1 MHz triangle, 20 mA | at least 50 dB | 56.5 dB | typical only | met |
| ripple_regulation | at most 1.5% | 0.64% | 0.84%, slow_hot | met |
| phase_margin_high | at least 45 deg | 69.1 deg | 64.6 deg, slow_cold | met |
| phase_margin_low | at least 45 deg | 61.9 deg | 52.9 deg, slow_cold | met |
| ffamp_phase_margin | at least 45 deg | 60.7 deg | 59.1 deg, fast_cold | met |
| startup_settling | at most 200 us | 98 us | 144 us, slow_cold | met |
| startup_overshoot, against 1.2 V, 10 us and 2 ms ramps | at most 5% | 0.29% | 0.45%, fast_hot | met |
| model_agreement, model against transistors at 1 MHz, 20 mA | at most 3 dB | 0.24 dB | 0.30 dB, fast_cold | met |
| model_rejection_1m (own), model at 1 MHz, 20 mA | at least 50 dB | 56.2 dB | 52.2 dB, slow_hot | met |
| release_peak (own), 20 to 0.1 mA, 40 seeds, slow_cold, 1.65 V | at most 2% | slow_cold only | 0.34%, sample 27 | met |
| release_peak_corners (own), 20 to 0.1 mA, 1.65 V | at most 2% | 0.15% | 0.29%, fast_hot | met |
| rejection_high_band_margin (own), 10 kHz to 1 MHz, 20 mA | at least 53 dB | 53.4 dB | 51.0 dB, slow_hot | pending |
| ffamp_margin_double_xd (own), XD wiring doubled | at least 45 deg | fast_hot only | 60.6 deg | met |
| phase_margin_derated (own), 0.7 uF, both ranges | at least 45 deg | 53.9 deg | 44.6 deg, slow_cold | pending |
| noise_rms (own), 10 Hz to 10 MHz, 20 mA | at most 40 uV | 34.4 uV | typical only | met |
| noise_density_100k (own), 20 mA | at most 40 nV/rtHz | 30.6 nV/rtHz | typical only | met |
| regulation_mismatch_10u (own), 40 seeds, slow_cold | within 2% | slow_cold only | 0.62%, sample 13 | met |
| settling_rejection_1m (own), 1 ms after power-up and a step | at least 50 dB | slow_cold only | 51.7 dB | met |
| macro_rejection_high_band, whole macro extracted | at least 50 dB | 50.7 dB | 49.2 dB, slow_hot | pending |
| macro_rejection_high_10m, whole macro extracted | at least 40 dB | 47.5 dB | 46.9 dB, fast_cold | met |
| macro_rejection_low_band, whole macro extracted | at least 40 dB | 61.6 dB | 60.9 dB, slow_cold | met |
| ea_alone_supply (error amplifier alone, extracted) | at most -65 dB | -59.1 dB | -54.9 dB, fast_hot | pending |
| driver_alone_gate_pole (driver alone, extracted) | at least 2.4 MHz | 10.5 MHz | 8.8 MHz, slow_hot | met |
| bias_alone_currents (bias distributor alone, extracted) | at most 10% | 0.94% | 1.10%, slow_cold | met |
| divider_alone_ratio (divider alone, extracted) | at most 0.2% | 0.006% | 0.009%, slow_hot | met |
| pass_dropout (pass array alone, extracted) | at most 250 mV | 31.7 mV | 40.1 mV, slow_cold | met |
| ffamp_alone_phase_margin (feedforward amplifier alone, extracted) | at least 45 deg | 70.0 deg | 67.3 deg, fast_cold | met |

Every drawn block and the macro
pass DRC with zero errors and LVS in the same run, and the macro's LEF passes signoff's lef check.
Bench run times at one corner are the longest spans of the run folders of the same CI run, with
the eight configurations sharing the machine:

| Bench | Time |
|---|---|
| psrr_high | 50 s |
| psrr_low | 67 s (two regulators) |
| loop | 233 s (1 uF and 0.7 uF) |
| ffamp_loop | 109 s (two passes) |
| regulation | 32 s |
| light_load | 10 s (slow_cold sample) |
| load_step | 40 s |
| iq | 21 s |
| ripple | 108 s |
| startup | 240 s (10 us and 2 ms ramps) |
| release | 152 s (6 ms) |
| settling | 337 s (slow_cold) |
| noise | 8 s |
| macro_psrr | 40 s (whole macro, both ranges) |
| ea_alone | 35 s |
| driver_alone | 34 s |
| bias_alone | 6 s |
| divider_alone | 3 s |

The kit's KLayout deck, which signoff runs, reports no TM2.bR (5 um between TopMetal2 lines that
run side by side for more than 50 um, one of them wider than 5 um) on two lines 6 and 20 um wide
and 3 um apart over 100 um (its topmetal2 table run on that test layout), so `make layout-rules`
checks that rule on the macro with scripts/wide_space.py. The macro's GND and VIN straps, 6 and
18 um wide, run 5 um apart, and the check finds no break on the macro in the clean-clone `.ci/run`
of commit ae655ba.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and
the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make typical` | builds the drawn blocks and runs every bench of the regulator and the model bench at the typical corner, printing their figures |
| `make test` | prints signoff/pending, runs the measurement code's tests, builds the drawn blocks, runs `signoff run` on every configuration in signoff/ and checks the macro's TopMetal2 against TM2.bR (`make layout-rules`) |

`make gds` builds the layouts, `make extracted` the merged netlists of the pass array, error
amplifier, bias distributor, driver and macro, `make wire-caps` prints each net's wiring between
blocks against the core's figures, and `make pictures` draws the layout pictures in doc/. The project also needs KLayout, Magic, netgen,
OpenVAF and Python 3 with NumPy and the klayout module.

Longer runs than CI's are make targets, and their results are recorded in doc/:

| Target | What it does |
|---|---|
| `make model-params` | calibrates the Verilog-A model at typical with the model bench |
| `make model-sweeps` | sweeps the model's load over both ranges (doc/model_sweeps.rst) |
| `make step-train` | runs the model through 1000 load steps in each range (doc/model_sweeps.rst) |
| `make transistor-sweeps` | rejection against frequency, phase margin against load, load and line steps and output against temperature on the transistors at typical |
| `make plots` | draws the datasheet's curves from those sweeps into doc/ (installs matplotlib into build/pylib) |
| `make datasheet-table` | writes doc/characteristics.rst from the last `make test` |

`.ci/run` installs what is missing, calls `make test`, fails unless the verdict is SIGNOFF PASS
or SIGNOFF OPEN, and prints its own duration.

## Documents

- doc/datasheet.rst: the macro's datasheet, with its electrical characteristics, curves, layout
  and behavioural model.
- doc/model_sweeps.rst: the model across both load ranges and through long step trains.

- doc/design_review.rst: the review findings and the run that covers each.
- doc/failures.rst: design failures with cause and fix, and attempts at missed limits.
- doc/crossings.rst: runs with transistors and passives at opposite corners, outside CI.
