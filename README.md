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

The datasheet (`doc/datasheet.rst`) gives the function, ports, registers, start-up,
operating conditions, every figure with its run, power by block, the corrector, the
logic's layout, the doubled-wire study and the known limitations. The table of results
is the datasheet's, and a unit test holds the two equal. The figures come from the
clean-clone run of `.ci/run` on the ring with its start-up hold (revision ef899e8,
whose circuits and logic this revision keeps), and the two deterministic-jitter rows from
the clean-clone run on acb31a0, read without the runs of its search for the loop's zero,
which sign-off no longer runs. Ring, injection, outputs, loop and
corrector figures are schematic (hand-written SPICE on the kit's BSIM-CMG models, with
junction areas and estimated wire loads). Drift, cold start, relock and random jitter
come from the phase-domain model with the RTL in the loop, on parameters measured on the
schematic in the same bench run, and random jitter is an estimate from the ring's
impulse sensitivity function and `.noise`. The margin is that of the worst corner,
positive where the row is met.

| Row | Limit | tt | ss | ff | Margin | Run |
|---|---|---|---|---|---|---|
| Lowest ring frequency (GHz) | 3.2 or less | 2.0678 | 1.4460 | 3.0305 | 0.1695 | ring bench, schematic |
| Highest ring frequency (GHz) | 4.8 or more | 8.1175 | 6.2043 | 10.4967 | 1.4043 | ring bench, schematic |
| Least band overlap (%) | 20 or more | 42.94 | 29.33 | 52.12 | 9.33 | ring bench, schematic |
| Ring start, ck0 edges in 4 ns | 4 or more | 12 | 8 | 20 | 4 | start bench, schematic |
| Lock range, tracking frozen (%) | 3 or more | 7.290 | 7.540 | 7.301 | 4.290 | injection bench, schematic |
| Quadrature error (deg) | 5 | 8.450 | 18.634 | 6.342 | -13.634 | outputs bench, schematic |
| Output duty error (%) | 3 | 3.297 | 5.593 | 2.313 | -2.593 | outputs bench, schematic |
| Free-running error, drift (%) | 0.5 | 0.2392 | 0.6138 | 0.4539 | -0.1138 | model bench, model |
| Cold start (us) | 4 | 3.565 | 3.885 | 3.210 | 0.115 | model bench, model |
| Relock after 100 ps (ns) | 50 | 15.1 | 15.1 | 15.3 | 34.7 | model bench, model |
| Random jitter, estimate (ps) | 4 (3) | 1.941 | 2.436 | 1.429 | 1.564 | model bench, model |
| Loop locked | 1 | 1 | 0 | 1 | missed ss | loop bench, schematic |
| Deterministic jitter (ps) | 3 | 2.180 | 3.361 | 1.663 | -0.361 | loop bench, schematic |
| DJ, other input duty (ps) | 3 | 2.180 | 3.361 | 1.516 | -0.361 | loop bench, schematic |
| Corrector jitter left, bound (ps) | 0.7 (budget) | 2.024 | 2.348 | 2.611 | -1.911 | corrector bench, schematic |
| Analog power (mW) | 8 at tt | 0.673 | 0.532 | 0.890 | 7.327 | loop bench, schematic |
| Model against loop (%) | 20 | 156.74 | 156.49 | 1.32 | -136.74 | loop bench, schematic |
| Logic bench failures | 0 | 0 |  |  | 0 | logic bench, RTL |
| Logic bench cases | 6 or more | 40 |  |  | 34 | logic bench, RTL |
| Reset unknowns | 0 | 0 |  |  | 0 | logic bench, Icarus |
| Routing violations | 0 | 0 |  |  | 0 | flow bench, layout |
| Setup slack, slow and fast (ns) | 0 or more | 0.1039 |  |  | 0.1039 | flow bench, layout |
| Hold slack, slow and fast (ns) | 0 or more | 0.0178 |  |  | 0.0178 | flow bench, layout |
| Logic power (mW) |  | 2.1480 |  |  |  | flow bench, layout |
| Total power (mW) | 8 | 2.821 |  |  | 5.179 | loop and flow benches |

The rows that are not met, and the parts not built, stand in `signoff/pending`, which CI
prints, with their attempts and best figures.

![Ring tuning ranges](doc/plots/ring_tuning.png)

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

`make ring CORNER=ss`, `make start CORNER=ss`, `make injection CORNER=ss`, `make model CORNER=ss` and `make loop CORNER=ss` run one
sign-off bench at one corner through signoff. Each bench runs at most two ngspice
processes at a time, and each run prices itself from its transistors and time points
before it starts. The design runs outside CI lay the corner as signoff does, in
`build/runs/`, and their results are recorded in `doc/design_review.rst`, failures too:

| Target | Run |
|---|---|
| `make start-slow CORNER=tt` | The ring start bench with a 100 ns supply ramp added |
| `make injection-sweep CORNER=tt` | Detuning sweep with tracking frozen and gating on, with the decision and ck0's jitter at each point |
| `make outputs CORNER=tt` | The outputs bench as sign-off runs it |
| `make outputs-split CORNER=tt SPLIT=out4p8:6` | Seeds rerun with mismatch in the ring alone and in the outputs alone |
| `make outputs-wires2x` | The outputs bench at ss with doubled wires |
| `make loop-whole CORNER=ss` | The loop bench with the 1.2 GHz case's whole loop in place of the 0.8 GHz one |
| `make loop-zero CORNER=tt` | The loop bench with reference cycles at the code where bisected sign runs change direction (judged while the ring pulls in, so not where tracking holds it) |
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
| `make flow` | The flow bench as sign-off runs it: the logic through the stock OpenROAD flow on asap7, into `build/runs/flow` |
| `make flow-fault` | The layout fault on the whole flow: the planted ck_ring4 period in a copy, which must miss setup slack in ck_ring4 (CI runs it through the clock tree alone) |
| `make flow-plot` | The routed logic from that run's GDS into `doc/plots/logic_routed.png` |
| `make corrector CORNER=tt` | The corrector bench: transfer, clocked zero, the logic's search and tracking, residual duty and the jitter it leaves (`doc/corrector.rst`) |
| `make corrector-seeds CORNER=tt` | Every input of the corrector bench at each of the 20 mismatch seeds, after `make corrector` at that corner |
| `make power-split CORNER=tt` | The loop bench's reference cycles of the 1.2 GHz case with every block on its own supply, power by block against the single supply (`doc/power.rst`) |
| `make lock-plot` | The model's 0.8 GHz cold start through the RTL on the typed tt parameters, drawn in `doc/plots/lock_transient_tt.png` |

`make test` runs the unit tests alone.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the parents `ring.sp`, `dcc.sp`, `bbpd.sp`, `clock_core.sp`, `ilcm_top.sp` |
| `benches/` | Bench scripts and decks, the lane load, the co-simulation include |
| `rtl/` | The logic in SystemVerilog and its co-simulation wrapper |
| `model/` | The phase-domain model, its transfer functions and noise estimate, and the RTL's cocotb harness |
| `ilcm/` | Measurement, deck assembly and pricing, tuning, co-simulation build and corrector search in Python |
| `flow/` | The logic's settings, constraints and hooks for the OpenROAD flow |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, project-written test inputs (`tests/cases/`) and planted faults |
| `tools/` | Set-up, the bench runner outside signoff, plots, the CPU report and the CI check script |
| `doc/` | Design review, design failures, corner crossings, the wire study, the logic, the model, the random-jitter estimate and plots |
