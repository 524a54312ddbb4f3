# ILCM4

ILCM4 is the receive-side clock multiplier of one die-to-die lane on the ASAP7
predictive FinFET PDK at 0.7 V. It takes the lane's forwarded clock of 0.8 to 1.2 GHz,
corrects its duty cycle, turns every edge into a short pulse with a delay-and-XOR
doubler, and injects those pulses into a four-stage pseudo-differential ring that runs
at four times the input. The ring gives quadrature clocks of 3.2 to 4.8 GHz to the
lane's samplers. A 5-bit capacitor bank and a 10-bit current DAC tune the ring, and a
bang-bang detector with a tracking integrator keeps its free-running frequency at the
centre of the injection lock range. Every analog block is hand-written SPICE on the
kit's transistors, and the logic is SystemVerilog.

## 1. Block diagram

    ck_in ─50Ω─► dcc_skew ─► doubler ──pulse──► injector ─► ring (4 stages) ─► cml2cmos ×4 ─► ck0 ck90 ck180 ck270
                   │  │         │ tap_mid                 ▲ band[4:0]  │ stages 1, 3 ─► dummy cml2cmos ×4
                   │  ▼         └──► bbpd ◄── stages 1, 3 │ dac[9:0]   │                      └─► div4 ─► ck_ring4
                   │ duty_detect ─► strongarm   │ cross, polarity
                   ▼                            ▼
                 div4 ─ck_ref4─► logic (ilcm_logic) ─────────────────┘

## 2. Results

Every figure below comes from the schematic (hand-written SPICE on the kit's BSIM-CMG
models, with junction areas and estimated wire loads) and names the run that made it.
The phase-domain model is not built yet, so no figure comes from it. The sign-off rows
that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which
CI prints.

The table gives the ring bench figures. They come from `signoff sim signoff/ilcm.toml
ring --corner CORNER` on the circuits of commit e93334b, which the later commits did not
change.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest ring frequency (GHz) | 1.87 | 1.30 | 2.75 | 3.2 or less |
| Highest ring frequency (GHz) | 7.05 | 5.31 | 9.15 | 4.8 or more |
| Least overlap of adjacent bands (%) | 29.2 | 14.3 | 37.8 | 20 or more |

![Ring tuning ranges](doc/plots/ring_tuning.png)

The ring bench measures within its first 3 ns, before the ring DAC has settled, and
reads up to 3% fast. The loop bench's tuning runs, which count periods after 3 ns, read
4.255 to 4.746 GHz in band 31 at ss, so the top of the range at ss is short of 4.8 GHz
although the ring bench reports it met. This stands in `signoff/pending`.

The plot is made by `tools/plot_tuning.py` from the logs of those runs. The bank spans
far more than the 2.7 to 1 that the corners need, so its bands are coarse, and in the
fastest bands at ss the DAC span no longer covers the band step with 20% to spare.

The closed loop is judged by the loop bench (`make loop`), which tunes the ring, finds
the corrector code, presets them in the logic and runs the whole transistor loop with the
logic in co-simulation. The plot below is the ck0 phase against the input in that
bench at ss with 0.8 GHz input and 40% duty, from a clean-clone CI run of commit d058d9b
(schematic, largest time step a hundredth of a ring cycle).

![Lock transient at ss](doc/plots/lock_ss_0p8.png)

Injection starts at 13.3 ns, and the ring takes its lock point within two input cycles.
The 100 ps input step at 57.6 ns is followed within three input cycles, with the ring
moving the whole 100 ps, so ck0 keeps its phase against ck_in. The output phase then
ripples by about 6 ps with the period of the detector strobe, so the bench's lock test
(less than 2 ps of movement over 16 input cycles) fails, and the worst output jitter over
the 32 cycles before the step is 22.0 ps. Both stand in `signoff/pending`. The plot is
made by `tools/plot_lock.py`.

At tt the loop has not met the lock test yet. In a development run of the loop bench
(schematic) with 1.2 GHz input, the ring was preset at 4.811 GHz once settled, and injection pulled
it below four times the input, so it slipped one cycle in each 32-cycle window. The
0.8 GHz run at tt stops at the first input edge after the 100 ps step with a simulator
time step too small at a DAC bridge output. The next steps are a preset at the centre of
the measured lock range and a cure for that stop, and both are listed in
`signoff/pending`.

The loop bench is over the plan's budget of 35 CPU minutes a corner. At tt one
1.2 GHz transistor run of 68 ns (development run of the loop bench, schematic) took
24.7 CPU minutes at 200 time steps a ring cycle with
seven other simulations on the machine, and the tuning runs take about 7 minutes a case.
The bench therefore runs at 100 time steps a ring cycle, which makes its jitter figure
coarse, and CI prints every bench's CPU time.

Block figures from the designers' own hand benches at tt are in the design review
(`doc/design_review.rst`, section 1.2). They were run outside CI.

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
| `make check` | Unit tests, then `signoff run signoff/ilcm.toml` on every corner, then the pending list and each bench's CPU time (the command that CI runs) |

`make ring CORNER=ss` runs the ring tuning bench at one corner. `make test` runs the
unit tests alone.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the parents `ring.sp`, `dcc.sp`, `bbpd.sp`, `ilcm_top.sp` |
| `benches/` | ngspice decks and command benches, the lane load, the co-simulation include |
| `benches/behavioural/` | Behavioural stand-ins used while closing the loop, never in sign-off |
| `rtl/` | The logic in SystemVerilog and its co-simulation wrapper |
| `ilcm/` | Measurement, deck assembly, co-simulation build and corrector search in Python |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, project-written test inputs (`tests/cases/`) and planted faults |
| `doc/` | Design review and design failures |
