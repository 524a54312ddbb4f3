# ILCM4

ILCM4 is the receive-side clock multiplier of one die-to-die lane on the ASAP7
predictive FinFET PDK at 0.7 V. It takes the lane's forwarded clock of 0.8 to 1.2 GHz,
corrects its duty cycle, turns every edge into a short pulse with a delay-and-XOR
doubler, and injects those pulses into a four-stage pseudo-differential ring that runs
at four times the input. The ring gives quadrature clocks of 3.2 to 4.8 GHz to the
lane's samplers. A 5-bit capacitor bank and a 10-bit current DAC tune the ring. Once in
every eight pulses the doubler skips a pulse, and a bang-bang detector compares the
free-running ring with that pulse, so a tracking integrator holds the ring where
injection adds no jitter. Every analog block is hand-written SPICE on the kit's
transistors, and the logic is SystemVerilog.

## 1. Block diagram

    ck_in ─50Ω─► dcc_skew ─► doubler ──pulse──► injector ─► ring (4 stages) ─► cml2cmos ×4 ─► out_swap ─► ck0 ck90 ck180 ck270
                   │  │         ▲ │ tap_mid               ▲ band[4:0]  │ stages 1, 3 ─► dummy cml2cmos ×4
                   │  ▼    skip │ ▼                       │ dac[9:0]   │                 │            └─► div4 ─► ck_ring4
                   │ duty_detect│ bb_gate ─clk_bb─► strongarm ×2 ◄─────┼─────────────────┘
                   │   ─► strongarm                        │ cross, polarity
                   ▼                                       ▼
                 div4 ─ck_ref4─► logic (ilcm_logic) ───────┴──► band, dac, inj_en, bb_sel, out_swap

The comparators sample the dummy converters of stages 1 and 3, never a ring node, and
the output swap after the converters keeps ck0 at its phase against ck_in when the ring
relocks at its other lock point.

## 2. Results

Every figure below comes from the schematic (hand-written SPICE on the kit's BSIM-CMG
models, with junction areas and estimated wire loads) and names the run that made it.
The rows that the specification judges on the phase-domain model come from the model
with the RTL in the loop, on parameters measured on the schematic in the same bench run,
and say so. The sign-off rows that are not met yet, and the parts not built yet, are
listed in `signoff/pending`, which CI prints.

### 2.1 Ring

The ring bench runs the ring with every load that it carries in the top and counts
periods after the DAC has settled. Each point starts from the band above with 0.1 ns of
settling where two bank bits or fewer change, and its run ends just after the edges
that the line of periods predicts (design failures, section 1.1, "Ring bench over its
CPU budget"). The table gives its figures from the clean-clone run of `.ci/run` on this
revision (schematic).

| Figure | tt | ss | ff | ss, doubled wires | Limit |
|---|---|---|---|---|---|
| Lowest ring frequency (GHz) | 2.0897 | 1.4589 | 3.0675 | 1.4055 | 3.2 or less |
| Highest ring frequency (GHz) | 8.4255 | 6.4324 | 10.8978 | 4.9586 | 4.8 or more |
| Least overlap of adjacent bands (%) | 40.73 | 26.87 | 49.11 | 48.12 | 20 or more |
| CPU minutes | 5.29 | 4.69 | 5.49 | 4.31 | 8 |
| Priced work (millions of transistor time points) | 10.5 | 10.0 | 12.2 | 9.7 | |

![Ring tuning ranges](doc/plots/ring_tuning.png)

The plot is made by `tools/plot_tuning.py` from the ring bench logs of the same run. The
DAC's reference resistor is 52k and every bank capacitor 8% larger than the first
ladder, so the ring reaches 4.96 GHz at ss with every wire load doubled, where the 62k
reference reached 4.67 GHz (design failures, section 1.1, "Top band short at ss with
doubled wire loads"). Every bank plate is held at vdd through 1 Mohm while its switch is open, so
one code from rest, from another band's snapshot and in the whole top reads within
0.0026% and 0.0042% (`benches/ring.py --compare 24 503` at tt, hand run with the
six-stage DAC of the detector's development line). The carry bench (`make carry` at tt,
ss and ff, hand runs) puts the landed DAC's settling after a one-LSB step at 1.15, 1.68
and 0.80 ns, inside one strobe period of 3.33 ns or more, so the loop's latency is one
decision at every corner (on the 62k reference; at ss on the 52k reference 1.73 ns).

### 2.2 Injection and outputs

The injection bench measures the phase-response curve of the injector on the whole top
from single-pulse runs, takes the lock range from the per-pulse map with one pulse in
eight skipped, and checks it with a locking run inside each edge. Its whole-top runs at
ff take steps of 4.17 ps at most, because the kit's devices leave ngspice's
truncation-error control idle and a longer step crossed the pulse and converter edges in
one step (design failures, section 1.2, "Whole-top runs in band 0 at ff stopped"). The
table gives its figures from the clean-clone run of `.ci/run` on this revision
(schematic).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock range, worst of 0.8 and 1.2 GHz (%) | 7.248 | 7.495 | 7.284 | 3 or more |
| Zero-correction point against 4 f_in (%) | +0.090 | +0.068 | +0.043 | within 0.2 |
| CPU minutes | 4.38 | 4.58 | 5.11 | 8 |
| Priced work (millions of transistor time points) | 7.9 | 9.1 | 9.8 | |

At ss with doubled wires the zero-correction point reads +0.067%, but an edge run of the
0.8 GHz input does not hold lock, so the stretch row lock_range_wires2x has no figure
(section 2.6).

The outputs bench injects the clock core with its lane loads at the zero-correction
point over 20 named mismatch seeds and reads the worst single cycle over the skipped
slot and the one after it. A seed whose DAC moves its ring out of the nominal band is
counted free-running, given a calculated code on another band and locked there before
its zero search, as the logic would. The table gives its figures from the clean-clone run
of `.ci/run` on this revision, and the figures without mismatch from hand runs of the
same bench on the 62k reference (`tools/run_bench.py benches/outputs.py`), all schematic.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Quadrature error, worst seed (deg) | 6.540 | 12.574 | 5.226 | 5 |
| Duty error, worst seed (%) | 2.111 | 3.671 | 1.599 | 3 |
| Quadrature error without mismatch, 4.8 GHz, 62k reference (deg) | 1.760 | -6.990 | -0.770 | |
| CPU minutes | 12.35 | 6.28 | 7.69 | 20 at tt, 11 at ss and ff |
| Priced work (millions of transistor time points) | 24.8 | 13.6 | 15.7 | |

At ss every cycle that holds a pulse leaves quadrature by about 7 deg without mismatch,
because the pulse holds stage 1 at zero differential for about 40 ps before its
crossing and stage 2 crosses early. Three attempts at the injector, the pulse and the
ring's keepers did not mend it (design failures, sections 1.3 and 1.9).

### 2.3 Closed loop

The closed loop is judged by the loop bench (`make loop`), for 0.8 GHz with 40% duty and
1.2 GHz with 60% duty side by side. At its corner it tunes the ring with the shared tuning
deck and finds the corrector code for the input duty. Every run then starts with the
logic preset (band, DAC and corrector codes fixed, injection on from the logic's reset
release at 1 ns) and the clock core at the running state of the tuning run nearest its
code, so no run spends input cycles in a reset lead-in or waits for the ring DAC's
biases to settle. No transistor run acquires the detector's zero by tracking.

1. Two sign runs in each case, preset 0.5% slow and 0.5% fast of the code for four times
   the input, 11.5 input cycles each. From the second strobe on (the first comes while
   the ring still pulls in from its start phase) the DAC code must rise in the first and
   fall in the second, without a slip. The runs also give the ring's free-running and
   settled phases and its lock point.
2. Ten reference cycles of each case at the code for four times the input, which the
   injection bench puts 0.04 to 0.09% from the zero-correction point, at 200 time steps
   a ring cycle, with the input delayed so that the ring starts at its settled phase and
   out_swap preset for that lock point. They pass when the count is kept, no output swap
   happens and the mean output period equals a quarter of the input period within
   0.01%. They give dj_pp_ps and power_mw (1.2 GHz case). The detector's own zero from
   the copies' difference, and its distance from that zero at every strobe, wait for the
   replica detector (`signoff/pending`).
3. The whole transistor loop of the 0.8 GHz case, whose lock range is the narrower, from
   the same presets with the input delayed so that the ring starts half an output period
   from its settled phase, then a 100 ps input step. `make loop-whole` runs the 1.2 GHz
   case's whole loop instead, outside CI.

The loop is locked when all of the following hold: the whole loop shows no slip (ring/4
and input edges counted from the unwrapped phase) over the last 32 input cycles before the
step and over the last 32 of the run; ck0's phase against the input moves less than 2 ps
over the last 16 input cycles of each of those windows; ck0 sits within 5 ps of its phase
before the step plus the step, so a relock at the other lock point without the output
swap fails; the run started 30% of an output period or more from the phase it settled
at; and every reference-cycle run and sign run passed. dj_pp_ps is the largest
peak-to-peak time-interval error of the four outputs, after removing the mean period,
over the reference cycles of both cases and over the whole loop's last 16 input cycles
before the step, and it is printed only where every one of those runs kept its count and
its mean output period within 0.01% of a quarter of the input period.

The table gives the loop bench's figures from the clean-clone run of `.ci/run` on this
revision (schematic).

| Figure | tt 0.8 GHz | tt 1.2 GHz | ss 0.8 GHz | ss 1.2 GHz | ff 0.8 GHz | ff 1.2 GHz | Limit |
|---|---|---|---|---|---|---|---|
| Sign run 0.5% slow: preset, code at the second strobe, code at the end | 429, 428, 429 | 442, 441, 442 | 564, 564, 562 | 491, 491, 489 | 249, 248, 249 | 524, 523, 524 | rises |
| Sign run 0.5% fast: preset, code at the second strobe, code at the end | 505, 504, 503 | 518, 517, 516 | 646, 646, 644 | 575, 575, 573 | 321, 322, 321 | 600, 599, 598 | falls |
| Reference cycles: slips, output swaps | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| Reference cycles: mean output period against a quarter of the input period | 0.0037% | 0.0078% | 0.0032% | 0.0078% | 0.0012% | 0.0018% | 0.01% |
| Reference cycles: peak-to-peak time-interval error (ps) | 0.93 | 1.94 | 1.68 | 3.15 | 1.20 | 1.30 | 3 |
| Whole loop: start error (share of a period) | +49.9% | | +50.0% | | -49.8% | | 30% or more |
| Whole loop: slips in the window before and after the step | 0, 0 | | 0, 0 | | 0, 0 | | 0 |
| Whole loop: ck0 phase movement over the last 16 cycles of each window (ps) | 0.38, 0.75 | | 0.65, 1.07 | | 1.94, 1.94 | | less than 2 |
| Whole loop: ck0 against its old phase plus the step, distance (ps) | 0.40 | | 0.60 | | 0.01 | | within 5 |
| Whole loop: peak-to-peak time-interval error over the 16 cycles before the step (ps) | 1.12 | | 2.23 | | 2.44 | | 3 |
| Analog power over the reference cycles (mW) | 0.60 | 0.66 | 0.46 | 0.52 | 0.82 | 0.90 | 8 at tt |

The loop bench prints locked = 1, dj_pp_ps = 1.944 and power_mw = 0.660 at tt, in 24.09 CPU
minutes and 61.9 million priced transistor time points (22.66 and 62.3 at ss, 25.95 and
64.8 at ff). At ff every run passes and locked is 1, with dj_pp_ps 2.438. At ss the whole
loop holds lock and every reference cycle passes, but both sign runs preset 0.5% slow of
4 f_in fall where they must rise, because the present detector's zero lies at or beyond
0.5% slow of 4 f_in there, so locked is 0, and the 1.2 GHz reference cycles read 3.15 ps
against 3. After the 100 ps step the ring relocks at the adjacent lock point at every
corner and the output swap keeps ck0 on its phase, while the model's ring runs forward
through a whole input period before it settles there, so model_error_pct reads 722.77 to
779.50% (`signoff/pending`). The replica detector, whose zero
is the zero-correction point by construction, is built on a development line with the
six-stage DAC. Its second attempt put its zero 0.056% from the least jitter at tt and
0.098% at ff but 0.184% at ss against 0.1%. Its third, with the copies given stage 1's
own load, read 0.046% at tt and 0.006% at ss, but at ss only through a comparator offset
that cancels the copies' own 0.235%, which a trim would undo, so it has not landed
(design failures, sections 1.8 and 1.9).

### 2.4 Logic and model

The logic (`rtl/ilcm_logic.sv`, described in `doc/logic.rst`) runs the start-up sequence
of two legs, the duty search and tracking with the comparator's offset trim, the band
search by counting ck_ring4 through a Gray counter, one calculated DAC code aimed 0.66%
fast of 4 f_in, the detector's offset trim, bang-bang tracking with band hops, lock, loss
of lock, restarts and cal_fail, and a register block read through a snapshot handshake.
The transistor loop bench runs the same module in its preset start, whose outputs are
cycle-identical to the logic that the loop first locked with (`tools/cosim_equivalence.py`,
hand run).

The logic bench (`benches/logic.py`) runs the RTL under cocotb on Verilator with the
phase-domain model (`doc/model.rst`) as its analog, on the typed tt parameters, then the
reset test in Icarus. Its 38 cases cover cold starts at 0.8, 1.0 and 1.2 GHz over eight
ring start phases, injection starting at each lock point, +100 and -100 ps steps, drift
of 1%/us up and down across band hops, +/-15 mV of duty comparator offset, the count at
its worst rounding, a detector offset, a DAC latency of three decisions, loss of lock
and restart, and a ring 10% short of range that ends in cal_fail. The planted inverted
bang-bang decision fails its cold-start case.

The model bench (`benches/model.py`) characterises the blocks on the schematic at its
corner and then runs the model with the RTL. The loop bench compares the model with its
whole transistor loop's 100 ps step. The table gives their figures from the clean-clone
run of `.ci/run` on this revision (model, on parameters measured on the schematic in the
same run; random jitter is an estimate from the ring's impulse sensitivity function and
`.noise`).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Free-running error under 1%/us drift (%) | 0.3472 | 0.8283 | 0.4683 | 0.5 |
| Cold start, worst of 8 phases (us) | 3.565 | 3.565 | 3.210 | 4 |
| Relock after a 100 ps step (ns) | 15.1 | 15.1 | 15.1 | 50 |
| Random jitter, estimate (ps rms) | 1.982 | 2.258 | 1.549 | 4 |
| Model against the transistor loop's step (%) | 779.50 | 773.14 | 722.77 | 20 |
| Model bench CPU minutes | 5.53 | 4.97 | 5.93 | 6 |
| Model bench priced work (millions of transistor time points) | 12.6 | 12.1 | 13.1 | |

At ss the drift row is missed because tracking holds the present detector's zero, which
the model takes from the loop bench's sign runs (-0.615% of the zero-correction point).
At every corner the transistor ring takes the loop's step to the adjacent lock point,
while the model's ring runs forward through a whole input period before it settles at
the same point, so the comparison over the 24 cycles after the step misses (design
failures, section 1.7). The band law passes through its measured bands (a monotone
cubic in the log of the DAC-0 period and a DAC span linear in the band), so the model
bench at ss with doubled wires finishes (section 2.6). The model bench at ss printed the
same figures with one and with two ngspice runs at a time (design review, R32).

The duty comparator's 5-bit offset trim (`circuits/duty_trim.sp`) is a block of its own
with its bench (`make duty-trim`). Binary nfet varactors on the comparator's integrating
nodes move its threshold from -17.4 to +16.3 mV at tt, -15.1 to +14.1 mV at ss and -23.1
to +21.6 mV at ff, monotonic in steps of 0.94 (ss) to 1.44 mV (ff), against an offset of
3.3 mV sigma over 20 mismatch seeds at tt (hand runs, schematic). Its step is coarser
than one corrector code at the comparator's input at ff (`signoff/pending`). The trim sits
on the duty comparator of the top, and the logic drives it through `dcc_trim[4:0]`.

The corrector bench (`make corrector`, `doc/corrector.rst`) measures ck's duty against the
code with every load the corrector has in the top, the comparator's zero clocked at every
ck_ref4 edge, and the logic's search and tracking on those tables. The duty left after
tracking costs up to 2.024 ps of deterministic jitter at tt, 2.348 ps at ss and 2.611 ps
at ff (0.8 GHz and 40% input, upper bound, hand runs, schematic) against its 0.7 ps in
the deterministic-jitter budget (architecture, section 6, and `signoff/pending`).
Kickback moves the zero by 0.25 codes or less.

### 2.5 Verification budget

CI prints each bench's CPU minutes and priced work (millions of transistor time points,
summed over every ngspice run of the bench, reruns included) at each corner against the
budget of the architecture (section 7), and the totals of both. CPU minutes move with the
machine and its load, while priced work does not. After the pending list, CI also prints
the doubled-wire stretch rows at ss beside their figures at wire 1, with the limit and
the margin. In the clean-clone run of this revision the bench runs took 160.5 CPU
minutes and 372.9 million priced transistor time points, and the whole CI 167.3 CPU
minutes against 290, in 29 minutes of wall time on 8 cores. Every bench sat within its
share at every corner: ring 4.3 to 5.5 CPU minutes, injection 4.4 to 5.2, outputs 12.4
at tt and 6.3 and 7.7 at ss and ff, model 5.0 to 5.9, loop 22.7 to 26.0, logic 0.6. The
previous revision took 311.2 CPU minutes in its own clean-clone run on a more loaded
machine, and the same benches once took 144 on another (design review, R33), so the
minutes are read beside the priced work, which does not move with the machine. A second
clean-clone run, after a change to the pricing code alone, printed every figure and
the same 372.9 million priced transistor time points in 147.0 CPU minutes and 26
minutes of wall time.

### 2.6 Doubled wire loads

Every estimated wire load doubled at ss stands in for layout (`doc/wires.rst`). The ring
bench, the injection bench and the model bench run so in CI; `make outputs-wires2x` and
`make loop-wires2x` run the outputs and loop benches so outside it, and
`make wires-group` doubles one group of loads at a time. The table gives the stretch
rows with doubled wires beside their single-wire figures at ss (clean-clone run of
`.ci/run` on this revision, and the hand runs of the two make targets, schematic; model
figures on parameters characterised on the schematic).

| Row | ss | ss, doubled wires | Limit |
|---|---|---|---|
| Lowest and highest ring frequency (GHz) | 1.4589, 6.4324 | 1.4055, 4.9586 | 3.2 or less, 4.8 or more |
| Least band overlap (%) | 26.87 | 48.12 | 20 or more |
| Lock range (%) | 7.495 | no figure (an edge run does not hold) | 3 or more |
| Quadrature, duty, worst seed | 12.574 deg, 3.671% | no figure (-9.520 deg, -2.161% without mismatch) | 5 deg, 3% |
| Drift, cold start, relock (model) | 0.8283%, 3.565 us, 15.1 ns | 0.6577%, 3.885 us, 15.1 ns | 0.5%, 4 us, 50 ns |
| Random jitter, estimate (ps rms) | 2.258 | 2.831 | 4 |
| Lock, deterministic jitter | 0, 3.148 ps | 0, not printed (14.41 ps at 1.2 GHz) | 1, 3 ps |
| Power (mW) | 0.519 | 0.559 | 8 |

The ring nodes' loads take the whole of the ring's loss (23% at the top band), the
injection path's loads take the lock range's edge runs, and the outputs' loads move
nothing that the ring and injection benches see.

![Ring range at ss with single and doubled wires](doc/plots/ring_tuning_wires_ss.png)

## 3. Set-up and commands

The project needs the `signoff` command, which is installed on the machine image and
judges every figure against the specification's locked limits. Only a run whose last
line is `SIGNOFF PASS` is signed off. It also needs ngspice 45 with OSDI, Verilator 5,
Icarus Verilog 13 and the ASAP7 kit under `$PDK_ROOT`, which the machine image carries,
and Python 3.11 with the packages in `requirements.txt` (numpy, scipy, control, pytest,
matplotlib, cocotb), which the make targets install. Every package that the project names
is served by the package index, so none is replaced.

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it runs |
|---|---|
| `make loop` | The closed transistor loop at the typical corner, printing its figures |
| `make check` | Unit tests, then `signoff run signoff/ilcm.toml` on every corner, then the pending list, the doubled-wire stretch rows (`tools/twins.py`), each bench's CPU minutes and priced work at each corner against its budget, the CI total and the wall time (the command that CI runs) |

`make ring CORNER=ss`, `make injection CORNER=ss`, `make model CORNER=ss` and `make loop CORNER=ss` run one
sign-off bench at one corner through signoff. Each bench runs at most two ngspice
processes at a time, and each run prices itself from its transistors and time points
before it starts. The design runs outside CI lay the corner as signoff does, in
`build/runs/`, and their results are recorded in `doc/design_review.rst`, failures too:

| Target | Run |
|---|---|
| `make injection-sweep CORNER=tt` | Detuning sweep with tracking frozen and gating on, with the decision and ck0's jitter at each point |
| `make outputs CORNER=tt` | The outputs bench as sign-off runs it |
| `make outputs-split CORNER=tt SPLIT=out4p8:6` | Seeds rerun with mismatch in the ring alone and in the outputs alone |
| `make outputs-wires2x` | The outputs bench at ss with doubled wires |
| `make loop-whole CORNER=ss` | The loop bench with the 1.2 GHz case's whole loop in place of the 0.8 GHz one |
| `make loop-wires2x` | The loop bench at ss with doubled wires |
| `make wires-group GROUP=ring BENCH=ring` | One bench with the wire loads of one group doubled (ring, injection, detector, outputs or all), at ss unless CORNER is given |
| `make wires-plot` | Ring bench at ss with single and doubled wires, and their tuning curves in `doc/plots/ring_tuning_wires_ss.png` |
| `make carry CORNER=tt` | Ring phase kick of a one-LSB DAC step across the carries, settling against the strobe period, every 32-code step, DAC span and step |
| `make dac-mismatch CORNER=tt` | Ring DAC current over 20 mismatch seeds |
| `make strobe CORNER=tt` | Detector sampling instant against the skipped pulse |
| `make kick CORNER=tt` | Locked ring with the detector clocked and with its comparator clocks held low |
| `make crossings` | Each block's shortest bench at the four crossings of supply, temperature and passives (`doc/crossings.rst`) |
| `make model CORNER=tt` | The model bench: characterisation, then the model with the RTL |
| `make model-params` | The characterised tt parameters into `tests/cases/model_params_tt.json` |
| `make rj CORNER=tt` | The random-jitter estimate alone (`doc/random_jitter.rst`) |
| `make phase-noise CORNER=tt` | The phase-noise plot by source from the estimate that `make rj` left |
| `make duty-trim CORNER=tt` | Duty comparator offset at every trim code; `SEEDS=1` adds 20 mismatch seeds |
| `make corrector CORNER=tt` | The corrector bench: transfer, clocked zero, the logic's search and tracking, residual duty and the jitter it leaves (`doc/corrector.rst`) |
| `make corrector-seeds CORNER=tt` | Every input of the corrector bench at each of the 20 mismatch seeds, after `make corrector` at that corner |

`make test` runs the unit tests alone.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the parents `ring.sp`, `dcc.sp`, `bbpd.sp`, `clock_core.sp`, `ilcm_top.sp` |
| `benches/` | Bench scripts and decks, the lane load, the co-simulation include |
| `rtl/` | The logic in SystemVerilog and its co-simulation wrapper |
| `model/` | The phase-domain model, its transfer functions and noise estimate, and the RTL's cocotb harness |
| `ilcm/` | Measurement, deck assembly and pricing, tuning, co-simulation build and corrector search in Python |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, project-written test inputs (`tests/cases/`) and planted faults |
| `tools/` | Set-up, the bench runner outside signoff, plots, the CPU report and the CI check script |
| `doc/` | Design review, design failures, corner crossings, the wire study, the logic, the model, the random-jitter estimate and plots |
