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
The phase-domain model is not built yet, so no figure comes from it. The sign-off rows
that are not met yet, and the parts not built yet, are listed in `signoff/pending`,
which CI prints.

The ring bench runs the ring with every load that it carries in the top and counts
periods after the DAC has settled. The table gives its figures on the present circuits:
ss and ff from the ring bench in a clean-clone run of `.ci/run`, tt from a hand run of
`benches/ring.py` with four jobs (`tools/run_bench.py`, the corner laid as signoff lays
it), because the clean-clone run stopped at tt on a time step too small, since mended.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest ring frequency (GHz) | 2.04 | 1.44 | 2.97 | 3.2 or less |
| Highest ring frequency (GHz) | 7.77 | 5.99 | 10.01 | 4.8 or more |
| Least overlap of adjacent bands (%) | 47.9 | 36.3 | 56.3 | 20 or more |

![Ring tuning ranges](doc/plots/ring_tuning.png)

The plot is made by `tools/plot_tuning.py` from the logs of earlier hand runs of the
same bench, while the DAC was still being reworked (within 1% of the table). With every
wire load doubled, the ring reaches only 4.64 GHz at ss (clean-clone run, schematic),
short of the 4.8 GHz stretch row.

The closed loop is judged by the loop bench (`make loop`). At its corner it tunes the
ring with the shared tuning deck, finds the corrector code for the input duty, measures
the detector's zero with two rounds of three frozen runs of the whole top, presets the
logic there and runs the whole transistor loop with the logic under d_cosim, for 0.8 GHz with 40% duty
and 1.2 GHz with 60% duty side by side. The lock test, the jitter and the power are
defined in the plan's verification section; lock also requires ck0 after the 100 ps step
within 5 ps of its old phase plus the step.

The logic's co-simulation holds every output low at the operating point, so the loop deck
starts the ring DAC's bias nodes at their values with ring_en high, read from the frozen
runs. Each run starts half a period from its settled phase: a short run of the loop deck up to
injection reads the free-running ring's phase, and the input is delayed so that the ring
starts at the other lock point. The loop meets the lock test at tt in both cases. The
table gives the loop bench's figures at tt from a hand run of `benches/loop.py` through
`tools/run_bench.py`, the corner laid as signoff lays it (schematic, 100 time steps a ring
cycle); CI runs the same deck.

| Figure | 0.8 GHz, 40% duty | 1.2 GHz, 60% duty | Limit |
|---|---|---|---|
| Output phase error at injection start (share of a period) | -49.9% | -48.4% | 30% or more |
| Slips in the first and second window | 0, 0 | 0, 0 | 0 |
| Phase movement over the last 16 cycles, before and after the step (ps) | 1.02, 1.13 | 1.45, 1.02 | less than 2 |
| ck0 against its old phase plus the step (ps) | +0.12 | -0.83 | within 5 |
| Preset DAC code (detector's zero) against the tuned 4 f_in code | 482 against 464 | 484 against 503 | |
| Peak-to-peak time-interval error, 32 cycles before the step (ps) | 155.3 | 105.7 | 3 |
| Analog power over the first window (mW) | 0.55 | 0.61 | 8 at tt |

The jitter window holds the output swap: a ring started half a period away lands at the
other lock point, and out_swap follows bb_polarity about three ck_ref4 cycles after
injection starts, inside the 32 cycles before the step. Between swaps ck0 dips by about
1.5 ps once every eight input cycles, at one skip parity. The bench took 172 CPU minutes
and 47 minutes of wall time at tt, against the plan's 30 minutes of wall time.

Block figures at tt from the design runs outside CI (injection sweep, strobe, kick and
carry benches) are in the design review, section 1.4, each with its make target.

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
| `make check` | Unit tests, then `signoff run signoff/ilcm.toml` on every corner, then the pending list, each bench's CPU time and the wall time (the command that CI runs) |

`make ring CORNER=ss` runs the ring bench at one corner through signoff. The design runs
outside CI lay the corner as signoff does, in `build/runs/`:

| Target | Run |
|---|---|
| `make injection CORNER=tt` | Detuning sweep of the whole top with tracking frozen and gating on |
| `make strobe CORNER=tt` | Detector sampling instant against the skipped pulse |
| `make kick CORNER=tt` | Locked ring with the detector clocked and with its comparator clocks held low |
| `make carry CORNER=tt` | Ring phase kick of a one-LSB DAC step across the 511/512 and 255/256 carries, DAC span and step |

`make test` runs the unit tests alone.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the parents `ring.sp`, `dcc.sp`, `bbpd.sp`, `clock_core.sp`, `ilcm_top.sp` |
| `benches/` | Bench scripts and decks, the lane load, the co-simulation include |
| `benches/behavioural/` | Behavioural stand-ins for closing the loop, never in sign-off |
| `rtl/` | The logic in SystemVerilog and its co-simulation wrapper |
| `ilcm/` | Measurement, deck assembly, tuning, co-simulation build and corrector search in Python |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, project-written test inputs (`tests/cases/`) and planted faults |
| `tools/` | Set-up, the bench runner outside signoff, plots and the CPU report |
| `doc/` | Design review and design failures |
