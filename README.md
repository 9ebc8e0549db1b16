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

Schematic figures from the sign-off run of `.ci/run` on a clean clone of commit cf5e864,
2026-12-22, on 8 cores; the whole CI run took 344 s. Rejection rows run at 1.45 V at every corner.
Rows marked pending are listed in signoff/pending with their reasons, and the attempts at missed
rows are in doc/failures.rst. The planted fault ix_sink_on_eao (the Ix sink's gate on EAO) is
caught: phase_margin_high falls to 35 deg at slow_cold under it.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| rejection_high_band, 10 kHz to 1 MHz, 20 mA | at least 50 dB | 49.2 dB (52.4 dB at 1.55 V) | 47.6 dB, slow_hot | pending |
| rejection_high_10m, 10 MHz, 20 mA | at least 40 dB | 46.6 dB | 46.5 dB, slow_hot | met |
| rejection_low_band, 10 kHz to 1 MHz, 1 mA | at least 40 dB | 56.3 dB | 55.9 dB, fast_cold | met |
| rejection_high_10m_stretch, typical, 1.55 V | at least 50 dB | 48.3 dB | typical only | stretch, missed |
| mismatch_rejection_1m, 40 seeds, slow_cold | at least 45 dB | slow_cold only | 45.8 dB least of 34, 6 samples without an operating point | pending |
| mismatch_output, 40 seeds, slow_cold | at most 2% | slow_cold only | 0.81% largest of 34, 6 samples without an operating point | pending |
| output_accuracy, both ranges, 1.45 and 1.65 V | at most 1.5% | 1.88% | 3.04%, fast_hot | pending |
| load_step_undershoot, 2 to 20 mA | at most 30 mV | 9.7 mV | 13.9 mV, fast_hot | met |
| quiescent_high, 20 mA | at most 300 uA | 172.0 uA | typical only | met |
| quiescent_low, 2 mA | at most 60 uA | 32.4 uA | typical only | met |
| ripple_rejection_typical, 1 MHz triangle, 20 mA | at least 50 dB | 52.7 dB | typical only | met |
| ripple_regulation | at most 1.5% | 0.25% | 0.42%, fast_hot | met |
| phase_margin_high | at least 45 deg | 57.4 deg | 50.9 deg, slow_cold | met |
| phase_margin_low | at least 45 deg | 62.7 deg | 54.2 deg, slow_cold | met |
| ffamp_phase_margin | at least 45 deg | 54.0 deg | 46.5 deg, fast_cold | met |
| startup_settling | at most 200 us | 400 us (end of run) | 400 us, every corner | pending |
| startup_overshoot | at most 5% | 0.38% | 2.07%, fast_cold | met |
| model_agreement | at most 3 dB | model not built | | pending |

Bench run times from the same run (one corner, one run of the deck):

| Bench | Time at typical |
|---|---|
| psrr_high | 10 s |
| psrr_low | 6 s |
| loop | 53 s |
| ffamp_loop | 31 s |
| regulation | 21 s |
| load_step | 30 s |
| iq | 14 s |
| ripple | 87 s |
| startup | 33 s |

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
