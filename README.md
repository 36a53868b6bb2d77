# sopra-delay

sopra-delay is a tunable true-time delay macro for the receive path of a UWB impulse-radar
chip on SKY130. A 3-bit code sets the delay of a 0.1 to 1.5 GHz differential pulse, 207 ps at
code 4 on the typical corner. The delay is one pseudo-differential second-order Padé all-pass
section whose inductors are grounded one-transistor active inductors, tuned by a switched R_P
bank. A bias block with a constant-gm cell keeps gm R of the core steady over corners, source
followers drive 150 fF a side, and a SystemVerilog sequencer wakes the macro from power-down.

```
          wake ─►┌──────────┐ en
  clk, rst_n ───►│sopra_seq │──┬──────────────────────────────┐
                 └──────────┘  │ ready                        ▼
          iref (20 uA) ──► bias ── vbp ──────────┬──────────────────┐
                               ├── vbn ───┐      │                  │
                               └── vcm ──► driver common mode       │
   inp ◄─50 Ω─ source ─► apf_half p ─ drain_p ──┼──► out_buffer ─► outn ── 150 fF
                          │ port_p ─ active_inductor p ◄─ d2 d1 d0
                          │            ╳ neutralising dummies
                          │ port_n ─ active_inductor n ◄─ d2 d1 d0
   inn ◄─50 Ω─ source ─► apf_half n ─ drain_n ──┴──► out_buffer ─► outp ── 150 fF
```

The section inverts, so each half drives the opposite pin and the macro is non-inverting.

## Results

All figures come from the sign-off run that `.ci/run` makes (`signoff run
signoff/sopra_delay.toml`, benches in `benches/`) and are simulated on the **schematic**: the
core is not drawn yet, so nothing here is extracted, and the real-number model does not exist
yet. Each figure is the worst over the three corners (tt, ss_cold at 1.71 V and -20 C, ff_hot
at 1.89 V and 85 C) unless the row names its corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| delay at code 4 (0.1 GHz) | 170 to 230 ps | 206.8 ps | tt | schematic, ac |
| group-delay variation, code 4 | at most 15% | 7.3% | tt | schematic, ac |
| group-delay variation, every code | at most 25% | 22.9% | ss_cold, code 0 | schematic, ac |
| gain ripple, 0.1 to 1.5 GHz | at most 3 dB | 2.05 dB | ff_hot | schematic, ac |
| smallest delay step | at least 0.1 ps | 7.4 ps | ff_hot | schematic, ac |
| span, code 7 over code 0 | at least 1.4 | 1.57 | ff_hot | schematic, ac |
| supply rejection, 1 to 100 MHz, 10 mismatch samples | at least 30 dB | **25.8 dB, missed** | ss_cold, sample 9 | schematic, psrr |
| wake-up to 5% of final delay | at most 300 ns | 38.2 ns | ff_hot | schematic, wakeup |
| power-down current | at most 5 uA | 0.21 uA | ff_hot | schematic, power |
| supply current | at most 18 mA | 6.80 mA | tt | schematic, power |
| pulse delay at code 4 | 170 to 230 ps | 205.4 ps | tt | schematic, pulse |
| pulse fidelity, codes 0, 4, 7 | at least 0.9 | 0.997 | ff_hot | schematic, pulse |
| ringing after steps | at most 1% | 0.10% | ss_cold | schematic, step |
| delay error after a supply ramp | at most 5% | below 1e-9 % | every corner | schematic, startup |
| ready after the delay settles (project row) | at least 0 ns | 137 ns | worst corner | schematic, wakeup |
| model against transistors | at most 5% | not built | | |
| sequencer bench, reset test, flow slack and routing | | not built | | |
| stretch: sigma/mean of the code-4 delay, 30 samples | at most 3% | 8.2%, missed | tt | schematic, delay4 |
| stretch: supply rejection | at least 40 dB | 25.8 dB, missed | ss_cold | schematic, psrr |

Everything that is missed or not built is listed, with its reason and what was tried, in
`signoff/pending`, which CI prints at the end. The delay against code and the response at
tt are in `doc/figures/` (drawn by `doc/plots.py` from the same run); the design is explained
in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs the
benches at every corner and mismatch sample, holds each figure to the specification's limits
(`signoff/sopra_delay.limits.toml`, a copy of the locked rows) and plants the faults listed
in `signoff/sopra_delay.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. While rows are pending the verdict is SIGNOFF OPEN.

## Use

| Command | What it does |
|---|---|
| `make signoff` | builds the sequencer's co-simulation image and runs `signoff run signoff/sopra_delay.toml`, the main job |
| `make test` | runs the tests of the measurement scripts (`python3 -m pytest -q tests`) |
| `bash .ci/run` | what CI runs: build, tests, sign-off on every configuration, then `signoff/pending` |
| `make characterise` | device and headroom figures at every corner, for the design notes |
| `make figures` | redraws the datasheet curves from the last sign-off run |
| `make layout` | draws the core, apf_pair, into `build/layout/apf_pair.gds` (Magic, from the kit's generators) |
| `make extracted` | extracts the core and adds its isolated wells' junctions, `build/extracted/apf_pair.spice` |
| `make layout-picture` | redraws `doc/figures/apf_pair_layout.png` from the built layout |

Tools: ngspice 45 with its XSPICE code models and `ivlng` for d_cosim, Icarus Verilog, GNU
make, Python 3 with numpy and pytest (matplotlib for `make figures` only), and the SKY130 PDK
under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | the blocks as hand-written SPICE: bias, apf_half, active_inductor, out_buffer, and the levels apf_pair and sopra_delay |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `benches/` | ngspice decks, with the driver and the sequencer's co-simulation in `benches/lib/` |
| `measure/` | group delay, wake-up and pulse measurements, run after the decks |
| `tests/` | tests of `measure/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design notes, review table, datasheet figures |
