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

The multi-tap line (`ip/sopra_line.sp`) cascades four sections, each with its own servo, tap
buffers and code, for a receive beamformer. A line driver between two sections
(`ip/line_driver.sp`, not drawn yet) restores the section's loss and gives the next section a
source at vcm behind about 50 ohm. One bias and one sequencer serve the line.

```
 inp, inn ─50 Ω─► section 1 ─┬─► tap buffers ─► tap1p, tap1n        c1_d2..c1_d0
                             └─► line driver ─► section 2 ─┬─► tap buffers ─► tap2p, tap2n
                                                           └─► line driver ─► section 3 ─ … ─► tap4p, tap4n
 iref ─► bias (vbp, vbn, vcm to every section and driver)    en ◄─ sopra_seq
```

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
| delay at code 4 (0.1 GHz) | 170 to 230 ps | 199.1 ps | tt | extracted blocks, ac |
| group-delay variation, code 4 | at most 15% | 8.3% | ff_hot_rc_high | extracted blocks, ac |
| group-delay variation, every code | at most 25% | 18.3% | ss_cold_rc_low, code 7 | extracted blocks, ac |
| gain ripple, 0.1 to 1.5 GHz | at most 3 dB | 2.57 dB | ff_hot_rc_high | extracted blocks, ac |
| smallest delay step | at least 0.1 ps | 4.1 ps | ff_hot | extracted blocks, ac |
| span, code 7 over code 0 | at least 1.4 | 1.462 | ff_hot_rc_high | extracted blocks, ac |
| supply rejection, 1 to 100 MHz, 10 mismatch samples | at least 30 dB | 32.8 dB | ss_cold, sample 8 | extracted blocks, psrr |
| wake-up to 5% of final delay | at most 300 ns | 152 ns | ff_hot | extracted blocks, wakeup |
| power-down current | at most 5 uA | 0.29 uA | ff_hot | extracted blocks, power |
| supply current | at most 18 mA | 8.94 mA | tt | extracted blocks, power |
| pulse delay at code 4 | 170 to 230 ps | 202.5 ps | tt | extracted blocks, pulse |
| pulse fidelity, codes 0, 4, 7 | at least 0.9 | 0.995 | ff_hot_rc_high | extracted blocks, pulse |
| ringing after steps | at most 1% | 0.12% | ss_cold_rc_low | extracted blocks, step |
| delay error after a supply ramp | at most 5% | 2.69% | ff_hot_rc_high | extracted blocks, startup |
| model against transistors, every code | at most 5% | 0.71% | ff_hot_rc_high | model against extracted blocks, model |
| sequencer bench, failed checks | none | 0 | | RTL and model, seq_bench |
| sequencer reset test, unknown outputs | none | 0 | | RTL, seq_bench |
| sequencer setup slack, 10 ns clock, 5% derate | at least 0 ns | 6.30 ns | slow cells | routed sequencer, seq_flow |
| sequencer hold slack, 5% derate | at least 0 ns | 0.21 ns | fast cells | routed sequencer, seq_flow |
| sequencer routing violations | none | 0 | | routed sequencer, seq_flow |
| project: ready after the delay settles | at least 0 ns | 94 ns | ff_hot | extracted blocks, wakeup |
| project: servo common-mode loop, phase margin | at least 45 deg | 55 deg | ff_hot_rc_high | extracted blocks, servo_loop |
| project: servo common-mode loop, crossover | 1 to 3 MHz | 1.40 to 1.89 MHz | ss_cold_rc_low, ff_hot_rc_high | extracted blocks, servo_loop |
| project: servo difference loop, phase margin | at least 45 deg | 59 deg | ff_hot_rc_high | extracted blocks, servo_loop |
| project: servo difference loop, crossover | at most 0.9 MHz | 0.27 MHz | tt | extracted blocks, servo_loop |
| project: wake-up, 10 mismatch samples | at most 300 ns | 199 ns | tt, sample 9 | extracted blocks, wakeup |
| project: ringing, 10 mismatch samples | at most 1% | 0.20% | tt, sample 8 | extracted blocks, step |
| project: ready after settling, 10 mismatch samples | at least 0 ns | 46.5 ns | tt, sample 9 | extracted blocks, wakeup |
| project: pair's own delay at code 4 | 170 to 230 ps | 192.4 ps | tt | extracted pair, other blocks from schematics, pair_delay4 (`signoff/apf_pair.toml`) |
| project: bias cell current | 215 to 860 uA | 330 to 581 uA | ss_cold, ff_hot | extracted bias, bias_cell (`signoff/bias.toml`) |
| project: servo common-mode crossover, drawn servo | 1 to 3 MHz | 1.43 to 1.88 MHz | ss_cold_rc_low, ff_hot_rc_high | extracted servo, other blocks from schematics, servo_drawn_loop (`signoff/servo.toml`) |
| project: buffer bandwidth into 150 fF | at least 4.5 GHz | 8.28 GHz | ff_hot_rc_high | extracted buffer, buffer_ac (`signoff/out_buffer.toml`) |
| project: block areas | 30,000 / 30,000 / 80,000 / 3,000 um2 at most | 22,473 / 20,882 / 49,088 / 1,142 um2 | apf_pair / bias / servo / out_buffer | layout |
| stretch: sigma/mean of the code-4 delay | at most 3% | 2.6% on 30 samples, 3.4% on 100, missed | tt | extracted blocks, delay4 (100 samples: core extracted, other blocks from schematics, `make yield`) |
| stretch: supply rejection | at least 40 dB | 32.8 dB, missed | ss_cold, sample 8 | extracted blocks, psrr |
| stretch: sigma/mean of the constant-gm cell's drop, 30 samples | at most 2% | 1.79% | tt | extracted blocks, delay4 |

Ready rises SETTLE_CYCLES clock periods after en (220 ns at 22 and 100 MHz). The delay has
settled by then on the ten mismatch samples, but a die with larger mismatch can still be
settling, so a user who needs the delay within 5% on every die waits the wake-up row's 300 ns
after en (SETTLE_CYCLES of 30 at 100 MHz).

The pulse bench also prints its span (pulse delay at code 7 over code 0): 1.466 to 1.490 over
the corners, against 1.462 to 1.567 at low frequency. The model bench also prints the fitted
parameters at each corner and the isolation in power-down, 20.7 to 21.2 dB at 0.1 GHz. Four
planted faults (`tests/faults/`: three in the core, R1 and the enable branch drawn too small in
the part table and the schematic and the M1 deep n-well in the layout alone, and one in the
sequencer) are each caught by a row. Each drawn block has a configuration of its own
(`signoff/apf_pair.toml`, `bias.toml`, `servo.toml`, `out_buffer.toml`: DRC in the kit's KLayout
deck and Magic's rules, LVS, extraction and its own rows), and each gives SIGNOFF PASS. The main
configuration gives SIGNOFF PASS as well: every locked and project row is met. The
supply-rejection row is met on its ten fixed samples and missed on about one die in a hundred
(`make yield` at tt, servo_trim_range in `signoff/pending`). The rest that stays open is the two
stretch rows, the project's own aims and the work past the specification. The last fresh-clone
`.ci/run` (these figures, the same as the run before it) took 14.3 minutes on an 8-core
machine with nothing else running, with the line's sign-off beside the others.

### Multi-tap line

The line's figures come from `signoff run signoff/sopra_line.toml` in the same `.ci/run`, with
the drawn blocks extracted and the line drivers from their schematic (the driver is not drawn).
Its verdict is SIGNOFF OPEN: the rows marked missed are pending with what was tried. Each figure
is the worst over the five corners unless the row names its corner.

| Row (project) | Limit | Figure | Where | Source |
|---|---|---|---|---|
| tap k delay against k times tap 1's, code 4 | within 10% | 17.7%, missed | tt | line_ac |
| tap-4 group-delay variation, code 4 | at most 15% | 14.3% | ss_cold | line_ac |
| tap-4 group-delay variation, every code | at most 25% | 20.1% | ss_cold | line_ac |
| tap-4 gain ripple, 0.1 to 1.5 GHz | at most 3 dB | 14.1 dB, missed (4.9 dB at tt) | ff_hot_rc_high | line_ac |
| spread of the four tap gains | at most 1.5 dB | 6.59 dB, missed (0.07 dB at tt) | ff_hot | line_ac |
| stage gain (driver and section) at 0.1 GHz | 0 +/- 0.25 dB | -2.20 to +0.97 dB, missed | ff_hot, ss_cold | line_ac |
| stage flatness | at most 0.75 dB | 3.84 dB, missed (1.34 dB at tt) | ff_hot_rc_high | line_ac |
| smallest tap-4 delay step of any section's code | at least 0.1 ps | 4.08 ps | ff_hot | line_steps |
| wake-up of the line, tap 4 | at most 300 ns | 310 ns, missed (216 to 260 ns elsewhere) | ff_hot | line_wakeup |
| supply current | at most 55 mA | 50.6 mA | tt | line_power |
| sigma/mean of tap 4's delay, 10 mismatch samples | at most 3% | 2.2% | tt | line_delay4 |
| line model against transistors, every tap | at most 5% | 2.6% | ff_hot_rc_high | line_model |
| driver output source, margin over VDSsat | at least 0.12 V | 0.135 V | ss_cold_rc_low | line_headroom |
| driver output source, output resistance | at least 4.8 kohm | 3.3 kohm, missed | ss_cold_rc_low | line_headroom |

Tap 4's delay at code 4 is 1018 ps at tt. On the ten mismatch seeds (`make line-wakeup-seeds`,
outside CI) three seeds pass the line's wakeup bench; on six the DC offset that grows from
section to section takes section 4's servo out of range (line_offset in `signoff/pending`). A
planted driver fault (`tests/faults/`, the level
shift's bypass capacitors entered ten times too small) is caught by the tap-4 group-delay row.
The macro's noise figure is 27.0 dB at 0.5 GHz (28.0 and 27.2 dB at 0.1 and 1.5 GHz), tap 4's
33.3 dB, and the input for 1 dB of compression at 0.5 GHz is 288 mV peak for the macro and 155 mV
at tap 4 for a short burst (190 and 104 mV under a continuous sine), all at tt on the extracted
blocks: the macro's from `make datasheet-rf`, the line's from its line_noise and line_compression
benches run by `signoff sim` (`make datasheet-line-rf` runs them again). The datasheet itemises
the insertion loss and names where in the receive chain the macro belongs.

Everything that is missed or not built is listed, with its reason and what was tried, in
`signoff/pending`, which CI prints at the end. The design is explained in
`doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`. The layout
pictures are `doc/figures/BLOCK_layout.png` (made by `make layout-picture`) and the macro's
floorplan `doc/figures/sopra_delay_floorplan.png` (made by `make floorplan`).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs the
benches at every corner and mismatch sample, holds each figure to the specification's limits
(`signoff/sopra_delay.limits.toml`, a copy of the locked rows) and plants the faults listed
in `signoff/sopra_delay.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. While rows are pending the verdict is SIGNOFF OPEN. The line has its own
configuration, `signoff/sopra_line.toml`, with the macro's five corners and the line's project
rows; CI starts it beside the others.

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
| `make line-driver` | the line driver's stage and common-mode loop benches at the five corners, outside CI |
| `make line-model` | the line model bench at one corner (`CORNER=tt` by default) |
| `make line-wakeup-seeds` | the line's wakeup bench on the ten mismatch seeds at tt, outside CI, with a table of each seed in `build/line_wakeup_seeds/table.md` |
| `make line-figures` | redraws the line's datasheet curves (`doc/line_plots.py`) from its last sign-off run |
| `make datasheet-rf` | noise figure, itemised insertion loss and compression of the macro at tt (`RF_CORNERS` for more), and its compression under a continuous sine at tt |
| `make datasheet-line-rf` | the same for the line at taps 1 and 4, at tt (the continuous sine takes about half an hour of one core) |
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
| `ip/` | the blocks as hand-written SPICE: bias, servo, apf_half, active_inductor, out_buffer, line_driver, and the levels apf_pair, sopra_delay, line_section and sopra_line |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `model/` | the timed real-number models of the macro and of the line |
| `benches/` | ngspice decks, with the shared fixture (macro, driver, reference feed, loads) and the sequencer's co-simulation in `benches/lib/`, the model bench's decks and Icarus testbench in `benches/model/`, and the sequencer's Icarus bench in `benches/seq/` |
| `flow/` | the sequencer's OpenROAD-flow-scripts configuration, constraints and run script |
| `layout/` | the core's drawing script, the wells' junction script and the layout picture script |
| `measure/` | group delay, wake-up and pulse measurements, run after the decks, the model bench and its fitting, and the reader of the sequencer's flow reports |
| `tests/` | tests of `measure/`, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, the line, and each drawn block alone), locked limits and the pending list |
| `doc/` | design notes, review table, datasheet figures |
