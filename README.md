# Bodvane

Bodvane is a low-dropout regulator hard macro on IHP SG13G2. It makes 1.2 V from a noisy 1.45 to
1.65 V buck rail for a PLL and clock-recovery supply, at loads from 10 uA to 20 mA in two ranges,
into an external 1 uF capacitor. Its PMOS pass device is driven through a 1:400 current mirror,
and the supply ripple that leaks through the pass device's drain conductance is cancelled by an
adaptive feedforward path: a replica slice of the pass device, held at the output voltage by the
feedforward amplifier, makes a gate signal of vin(1 + 1/Aint) at every load, and an injection pair
adds it to the pass device's gate.

```
 VIN ──┬──────────────┬────────────────────────────┐
       │ MD (4 units) │ MP (1600 units)            │ VINF (tied to VIN)
       ├──── G ───────┤                            ├── MR replica (2 units) ── XD ── Ix sink (EAOL)
       │  ▲ MJ (VXL)  └── VOUT ── 1 nH ── 1 uF     │        ▲ VX                 ▲
       │  ▼ m x MI (VX)        │                   └── FF amplifier (XD against VOUT) ──┘
       │  ▼ MN1 (EAO)          └── rppd divider ── FB
  VREF ─── error amplifier (VREF against FB) ── EAO ── RC ── EAOL
 IBIAS, RANGE ── bias distributor ── 1 uA sinks and sources, RH and RHB to every block
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.45 to 1.65 V | input rail |
| VOUT | output | 1.2 V | regulated output, 1 nH bond wire to 1 uF (10 mOhm ESR, 0.5 nH ESL) |
| GND | supply | 0 V | ground |
| VREF | input | 0.9 V | reference, gate load only |
| IBIAS | input | 1 uA into the pin | master bias current |
| RANGE | input | 1.2 V CMOS | 1 selects 0.1 to 20 mA, 0 selects 10 uA to 2 mA |

The blocks are one SPICE subcircuit a file in cells/: ldo_bias, ldo_ea, ldo_driver, ldo_pass,
ldo_divider and ldo_ffamp. bodvane_core joins them, and bodvane_ldo is the macro. Benches are
plain ngspice decks in benches/, with block testbenches in benches/blocks/.

## Results

Schematic figures from `signoff run signoff/bodvane.toml` on the circuits and benches of commit c288455, 2026-12-22,
on 8 cores, which took 305 s. Rejection rows run at 1.45 V at every corner. Rows marked pending are listed in
signoff/pending with their reasons.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| rejection_high_band, 10 kHz to 1 MHz, 20 mA | at least 50 dB | 49.3 dB (52.5 dB at 1.55 V) | 47.7 dB, slow_hot | pending |
| rejection_high_10m, 10 MHz, 20 mA | at least 40 dB | 46.7 dB | 46.5 dB, slow_hot | met |
| rejection_low_band, 10 kHz to 1 MHz, 1 mA | at least 40 dB | no operating point | 55.8 dB, slow_cold (fast_cold: no operating point) | pending |
| rejection_high_10m_stretch, typical, 1.55 V | at least 50 dB | 48.3 dB | typical only | stretch, missed |
| mismatch_rejection_1m, 40 seeds, slow_cold | at least 45 dB | slow_cold only | 3 of 40 samples without an operating point | pending |
| mismatch_output, 40 seeds, slow_cold | at most 2% | slow_cold only | 3 of 40 samples without an operating point | pending |
| output_accuracy, both ranges, 1.45 and 1.65 V | at most 1.5% | 1.89% | 3.06%, fast_hot | pending |
| load_step_undershoot, 2 to 20 mA | at most 30 mV | 9.7 mV | 14.0 mV, fast_hot (slow_cold: no operating point) | pending |
| quiescent_high, 20 mA | at most 300 uA | 168.7 uA, deck voided by the low-range run | typical only | pending |
| quiescent_low, 2 mA | at most 60 uA | no operating point | typical only | pending |
| ripple_rejection_typical, 1 MHz triangle, 20 mA | at least 50 dB | 52.8 dB | typical only | met |
| ripple_regulation | at most 1.5% | 0.26% | 0.42%, fast_hot | met |
| phase_margin_high | at least 45 deg | 57.5 deg, two loads without an operating point | 51.0 deg, slow_cold | pending |
| phase_margin_low | at least 45 deg | 63.0 deg, two loads without an operating point | 54.6 deg, slow_cold | pending |
| ffamp_phase_margin | at least 45 deg | 53.6 deg | 51.9 deg, fast_hot (fast_cold: no operating point) | pending |
| startup_settling | at most 200 us | 400 us (end of run) | 400 us, every corner | pending |
| startup_overshoot | at most 5% | 0.37% | 1.50%, fast_cold | met |
| model_agreement | at most 3 dB | model not built | | pending |

Bench run times from the same run (one corner, one run of the deck):

| Bench | Time at typical |
|---|---|
| psrr_high | 8 s |
| psrr_low | 10 s |
| loop | 75 s |
| ffamp_loop | 28 s |
| regulation | 24 s |
| load_step | 25 s |
| iq | 11 s |
| ripple | 74 s |
| startup | 24 s |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and
the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make typical` | runs every bench of the regulator at the typical corner and prints its figures |
| `make test` | prints signoff/pending and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing, calls `make test`, fails unless the verdict is SIGNOFF PASS
or SIGNOFF OPEN, and prints its own duration.

## Documents

- doc/design_review.rst: the review findings and the run that covers each.
- doc/failures.rst: design failures with cause and fix, and attempts at missed limits.
