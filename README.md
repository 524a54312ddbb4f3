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
periods after the DAC has settled. The table gives its figures at every corner from a
clean-clone run of `.ci/run`.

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

The closed loop is judged by the loop bench (`make loop`), for 0.8 GHz with 40% duty and
1.2 GHz with 60% duty side by side. At its corner it tunes the ring with the shared tuning
deck and finds the corrector code for the input duty. Every run then starts with the
logic preset: band, DAC and corrector codes fixed, the ring DAC's bias nodes and vtop at
their running values from the tuning runs (the logic's co-simulation holds every output
low at the operating point), and injection on from the logic's reset release at 1 ns,
so no run spends input cycles in a reset lead-in.

1. Two sign runs in each case, preset 0.5% slow and 0.5% fast of the code for four times
   the input, ten input cycles each. The DAC code must rise in the first and fall in the
   second without a slip. At the strobes that come before the code moves, the bench reads
   the detector's copies' difference (replica against free copy of stage 1), and the
   detector's own zero is the code where that difference crosses zero between the two
   runs. No transistor run acquires the zero by tracking.
2. Ten reference cycles of each case at that zero, at 200 time steps a ring cycle, with
   the input delayed so that the ring starts at its settled phase and out_swap preset for
   that lock point. They pass when the count is kept, no output swap happens, the mean
   output period equals a quarter of the input period within 0.01%, and the detector's
   distance from its zero (the copies' difference over the free copy's slope) is 0.25 ps
   or less at every strobe. They give dj_pp_ps and power_mw (1.2 GHz case).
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

| Figure | tt 0.8 GHz | tt 1.2 GHz | ss 0.8 GHz | ss 1.2 GHz | ff 0.8 GHz | ff 1.2 GHz | Limit |
|---|---|---|---|---|---|---|---|
| Acquired zero against the tuned 4 f_in code (%) | +0.24 | +0.07 | -0.51 | -0.34 | +1.02 | +0.29 | |
| Slips over ten cycles started in lock | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Peak-to-peak time-interval error, ten cycles started in lock (ps) | 1.78 | 1.67 | 6.09 | 6.32 | 3.65 | 1.80 | 3 |
| DAC code after a preset 0.5% fast | 519 to 518 | 545 to 544 | 499 to 498 | 427 to 426 | 550 to 549 | 695 to 694 | falls |
| Whole loop: start error (share of a period) | +49.9% | -50.0% | -49.3% | -49.7% | +49.5% | +49.7% | 30% or more |
| Whole loop: slips in the first and second window | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| Whole loop: phase movement over the last 16 cycles (ps) | 1.02, 1.13 | 0.59, 0.58 | 3.92, 3.73 | 3.11, 3.70 | 2.60, 2.61 | 1.35, 1.28 | less than 2 |
| Whole loop: ck0 against its old phase plus the step (ps) | +0.14 | -0.01 | -0.12 | +0.40 | +0.01 | +0.02 | within 5 |
| Whole loop: locked | 1 | 1 | 0 | 0 | 0 | 1 | 1 |
| Analog power over the first window (mW) | 0.55 | 0.61 | | | | | 8 at tt |

At ss and ff the whole loop holds without a slip, but ck0 dips at every skipped pulse,
because the detector's zero moves away from the point of least jitter with the corner:
the strobe path matches the converter delay between a ring node and the comparators at
tt only. In CI the loop bench took 145.6 CPU minutes at tt, 101.4 at ss and 107.2 at ff,
and the whole CI run 85 minutes of wall time, against the plan's 30 minutes a corner and
45 minutes in all.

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
| `make injection CORNER=tt` | Injection bench with the full sweep: phase-response curve at 0.8 and 1.2 GHz, lock range from it, a locking run inside each edge, and the detuning sweep with tracking frozen and gating on at twelve points for each input |
| `make outputs CORNER=tt` | Quadrature and duty of the clock core over 20 mismatch seeds at the codes nearest 3.2 and 4.8 GHz, injected where a skipped pulse moves ck0 least |
| `make strobe CORNER=tt` | Detector sampling instant against the skipped pulse |
| `make kick CORNER=tt` | Locked ring with the detector clocked and with its comparator clocks held low |
| `make carry CORNER=tt` | Ring phase kick of a one-LSB DAC step across the 511/512 and 255/256 carries, DAC span and step |
| `make loop-whole CORNER=ss` | The loop bench with the whole transistor loop added at any corner |
| `make crossings` | Each block's shortest bench at the four crossings of supply, temperature and passives (`doc/crossings.rst`) |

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
