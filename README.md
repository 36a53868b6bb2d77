# sopra-delay

sopra-delay is a tunable true-time delay macro for the receive path of a UWB impulse-radar
chip on SKY130. A 3-bit code sets the delay of a 0.1 to 1.5 GHz differential pulse, 199 ps at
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

The section inverts, so each half drives the opposite pin and the macro is non-inverting. The
servo senses each half's DC across R1 (input against drain) and trims a part of that half's
feed. Its two amplifiers integrate onto capacitors that are partly floating between the
halves, so the common mode of the trims (the replica's error in vcm) settles in a loop near
2 MHz and their difference (the halves' mismatch) in one near 0.3 MHz. Each port holds
a grounded MIM. Every block (apf_pair, bias, servo, out_buffer) is drawn in Magic from the
kit's generators, and the floorplan in `doc/figures/sopra_delay_floorplan.png` places them.

## Results

All figures come from the sign-off run that `.ci/run` makes (`signoff run
signoff/sopra_delay.toml`, benches in `benches/`). Every block is simulated from its
**extracted** layout (`make layout extracted`: Magic's extraction with the isolated wells'
junctions added at the kit's values and each device's fingers merged into one instance), and
the top level adds its wire estimates between the blocks from the floorplan; the "Source"
column names the bench. The real-number model
(`model/sopra_delay_model.sv`) takes its parameters from block simulations at each corner and
is compared with the transistors there by the model bench. Each figure is the worst over the
five corners (tt; ss_cold at 1.71 V and -20 C; ff_hot at 1.89 V and 85 C; ss_cold_rc_low
and ff_hot_rc_high, the same with the passives crossed) unless the row names its corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| delay at code 4 (0.1 GHz) | 170 to 230 ps | 197.4 ps | tt | extracted core, ac |
| group-delay variation, code 4 | at most 15% | 11.1% | ff_hot_rc_high | extracted core, ac |
| group-delay variation, every code | at most 25% | 19.6% | ss_cold_rc_low, code 7 | extracted core, ac |
| gain ripple, 0.1 to 1.5 GHz | at most 3 dB | 2.39 dB | ff_hot_rc_high | extracted core, ac |
| smallest delay step | at least 0.1 ps | 4.2 ps | ff_hot | extracted core, ac |
| span, code 7 over code 0 | at least 1.4 | 1.482 | ff_hot_rc_high | extracted core, ac |
| supply rejection, 1 to 100 MHz, 10 mismatch samples | at least 30 dB | 41.2 dB | ss_cold_rc_low, sample 6 | extracted core, psrr |
| wake-up to 5% of final delay | at most 300 ns | 109 ns | ff_hot | extracted core, wakeup |
| power-down current | at most 5 uA | 0.28 uA | ff_hot | extracted core, power |
| supply current | at most 18 mA | 8.97 mA | tt | extracted core, power |
| pulse delay at code 4 | 170 to 230 ps | 202.8 ps | tt | extracted core, pulse |
| pulse fidelity, codes 0, 4, 7 | at least 0.9 | 0.995 | ff_hot_rc_high | extracted core, pulse |
| ringing after steps | at most 1% | 0.17% | ff_hot | extracted core, step |
| delay error after a supply ramp | at most 5% | 2.58% | ff_hot_rc_high | extracted core, startup |
| model against transistors, every code | at most 5% | 0.75% | ff_hot_rc_high, code 4 | model against extracted core, model |
| sequencer bench, failed checks | none | 0 | | RTL and model, seq_bench |
| sequencer reset test, unknown outputs | none | 0 | | RTL, seq_bench |
| sequencer setup slack, 10 ns clock, 5% derate | at least 0 ns | 6.30 ns | slow cells | routed sequencer, seq_flow |
| sequencer hold slack, 5% derate | at least 0 ns | 0.21 ns | fast cells | routed sequencer, seq_flow |
| sequencer routing violations | none | 0 | | routed sequencer, seq_flow |
| project: ready after the delay settles | at least 0 ns | 137 ns | ff_hot | extracted core, wakeup |
| project: servo common-mode loop, phase margin | at least 45 deg | 50 deg | ff_hot_rc_high | schematic servo, extracted core, servo_loop |
| project: servo common-mode loop, crossover | 1 to 3 MHz | 1.92 to 2.38 MHz | ff_hot, ss_cold | schematic servo, extracted core, servo_loop |
| project: servo difference loop, phase margin | at least 45 deg | 60 deg | ff_hot_rc_high | schematic servo, extracted core, servo_loop |
| project: servo difference loop, crossover | at most 0.9 MHz | 0.30 MHz | tt | schematic servo, extracted core, servo_loop |
| project: wake-up, 10 mismatch samples | at most 300 ns | 204 ns | tt, sample 3 | extracted core, wakeup |
| project: ringing, 10 mismatch samples | at most 1% | 0.17% | tt, sample 8 | extracted core, step |
| project: ready after settling, 10 mismatch samples | at least 0 ns | 41.5 ns | tt, sample 3 | extracted core, wakeup |
| project: pair's own delay at code 4 | 170 to 230 ps | 197.4 ps | tt | extracted core, pair_delay4 (`signoff/apf_pair.toml`) |
| project: pair's area | at most 30,000 um2 | 22,473 um2 | | layout |
| stretch: sigma/mean of the code-4 delay, 30 samples | at most 3% | 3.1%, missed | tt | extracted core, delay4 |
| stretch: supply rejection | at least 40 dB | 41.2 dB | ss_cold_rc_low, sample 6 | extracted core, psrr |
| stretch: sigma/mean of the constant-gm cell's drop, 30 samples | at most 2% | 1.37% | tt | schematic bias, delay4 |

The pulse bench also prints its span (pulse delay at code 7 over code 0): 1.481 to 1.506 over
the corners, against 1.482 to 1.597 at low frequency. The model bench also prints the fitted parameters
at each corner and the isolation in power-down, 21.0 to 21.7 dB at 0.1 GHz. Four planted faults
(`tests/faults/`: two in circuits, one in the layout, one in the sequencer) are each caught by a
row. `signoff/apf_pair.toml` signs off the drawn
pair alone (DRC in the kit's KLayout deck and Magic's rules, LVS, extraction, its own rows):
SIGNOFF PASS. The main configuration gives SIGNOFF PASS as well: every locked and project row
is met, and what stays open are the project's own aims and the work past the specification.

Everything that is missed or not built is listed, with its reason and what was tried, in
`signoff/pending`, which CI prints at the end. The design is explained in
`doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`. The layout
picture is `doc/figures/apf_pair_layout.png` (made by `make layout-picture`).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs the
benches at every corner and mismatch sample, holds each figure to the specification's limits
(`signoff/sopra_delay.limits.toml`, a copy of the locked rows) and plants the faults listed
in `signoff/sopra_delay.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. While rows are pending the verdict is SIGNOFF OPEN.

## Use

| Command | What it does |
|---|---|
| `make signoff` | builds the co-simulation image, the layout and its extraction, and runs `signoff run signoff/sopra_delay.toml`, the main job |
| `make test` | runs the tests of the measurement scripts (`python3 -m pytest -q tests`) |
| `bash .ci/run` | what CI runs: build, tests, sign-off on every configuration, then `signoff/pending` |
| `make characterise` | device and headroom figures at every corner, for the design notes |
| `make figures` | redraws the datasheet curves (`doc/plots.py`) from the last sign-off run and `build/datasheet` |
| `make datasheet-schematic` | the ac bench on the schematic at the five corners, for the datasheet |
| `make datasheet-pulse` | the pulse_sweep bench (pulse delay at all eight codes) at tt, ss_cold and ff_hot, outside CI |
| `make layout` | draws each drawn block into `build/layout/BLOCK/BLOCK.gds` (Magic, from the kit's generators) |
| `make extracted` | extracts each drawn block, adds its isolated wells' junctions and merges its fingers, `build/extracted/BLOCK.spice` |
| `make layout-picture` | redraws `doc/figures/BLOCK_layout.png` for each drawn block |
| `make floorplan` | places the drawn blocks, prints the wire lengths between them and draws `doc/figures/sopra_delay_floorplan.png` |
| `make model` | the model bench at one corner (`CORNER=tt` by default): block simulations, fitted parameters, the model in Icarus against the transistors |
| `make yield` | psrr and delay4 on 100 mismatch samples at tt and ss_cold_rc_low, outside CI, with a table of each distribution and the count of samples under each limit in `build/yield/table.md` |
| `make wakeup-long` | the wakeup bench with a 2 us record on the ten mismatch seeds at tt, outside CI (17 to 28 minutes of one core a seed, three to eight in parallel), and a table of each seed's wake-up, final and AC delays and offset in `build/wakeup_long/table.md` |
| `make seq-bench` | runs the sequencer's self-checking bench around the model in Icarus (`benches/seq/run.sh`) |
| `make seq-flow` | takes the sequencer through OpenROAD-flow-scripts on sky130hd in `build/seq_flow` (`flow/sopra_seq/run.sh`, about a minute) |

Tools: ngspice 45 with its XSPICE code models and `ivlng` for d_cosim, Icarus Verilog, Magic
(the layout and its extraction), Python 3 with numpy, pytest and the klayout module (the wells'
junctions), GNU make (matplotlib for `make figures` only), the SKY130 PDK under
`$PDK_ROOT`, and OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` for the
sequencer's flow.

`.ci/run` installs whichever of numpy and pytest is missing into a venv at `build/venv`, made
with `--system-site-packages` so that the machine's klayout module stays visible, and puts its
`bin` first on PATH. `make clean` leaves it in place. To run the tests by hand with it, use
`PATH=$PWD/build/venv/bin:$PATH make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | the blocks as hand-written SPICE: bias, servo, apf_half, active_inductor, out_buffer, and the levels apf_pair and sopra_delay |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `model/` | the timed real-number model of the macro |
| `benches/` | ngspice decks, with the shared fixture (macro, driver, reference feed, loads) and the sequencer's co-simulation in `benches/lib/`, the model bench's decks and Icarus testbench in `benches/model/`, and the sequencer's Icarus bench in `benches/seq/` |
| `flow/` | the sequencer's OpenROAD-flow-scripts configuration, constraints and run script |
| `layout/` | the core's drawing script, the wells' junction script and the layout picture script |
| `measure/` | group delay, wake-up and pulse measurements, run after the decks, the model bench and its fitting, and the reader of the sequencer's flow reports |
| `tests/` | tests of `measure/`, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, and the drawn pair alone), locked limits and the pending list |
| `doc/` | design notes, review table, datasheet figures |
