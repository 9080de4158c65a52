# overdrive-audit

overdrive-audit characterises sequential cells of the IHP SG13G2 kit from the kit's own transistor netlists and
writes Liberty that OpenSTA reads and Yosys maps. It drives ngspice through libngspice's shared API, one
simulator session per worker process, and every number in the written libraries comes from our own ngspice runs.
The kit's shipped Liberty is read for its header (units, thresholds, slew derate and index templates) and is
compared against, never copied.

All six cells of the specification are built at the kit's three corners, tt_1p20V_25C, ss_1p08V_125C and
ff_1p32V_m40C: sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfrbpq_1, sg13g2_sdfbbp_1 and the clock gate
sg13g2_slgcp_1. Each has delay and transition tables of every arc (the reset and set arcs among them), pin
capacitance, setup, hold, recovery and removal tables, minimum pulse widths, internal power of every output arc and
input pin, and leakage of every stored state. What is not built yet (the near-threshold corners, the device tables
and the method under test) stands in `signoff/pending`.

## Set-up

On a fresh Debian 13 machine with ngspice's shared library (libngspice, with `ngspice/sharedspice.h`), the
ihp-sg13g2 kit under `$PDK_ROOT`, Yosys, OpenSTA (`sta`) and the `signoff` command, these commands cover everything.
Each installs any missing Debian package first (through sudo when not run as root).

| Command | What it does |
|---|---|
| `make audit` | builds, characterises the six cells at the three kit corners (`ci/committed.toml`) whole into `lib/CORNER/CELL.lib` on `JOBS` workers (default: every core), and merges each corner into `build/lib/overdrive_CORNER.lib`; with `CORNER` and `CELLS`, only those cells of one corner, one at a time (Budgets, below) |
| `make reaudit` | with `CORNER` and `CELLS`, brings those committed libraries to the current constraint benches in three steps, check, audit of what moved and re-proof, one cell at a time (Building a corner one cell at a time, below) |
| `make sample` | proves the CI sample (`ci/sample.toml`) again against `lib/` and writes it to `build/lib/CORNER/CELL.lib` |
| `make test` | builds and runs the unit tests (GoogleTest), the bad-input test, the test of `make paths` with a cell missing and that of the re-audit's miss reader, through ctest |
| `make findings` | compares every table that the kit ships for our cells with ours, at each kit corner with libraries under `LIBS` (default `lib`), and writes `build/findings/findings.csv`, `findings.md` and a histogram PNG per corner (Findings, below) |
| `make paths` | maps the test design with each corner's merged library, times it with OpenSTA, writes and reads back SDF, and compares every path end with ngspice (Timed paths, below) |

`.ci/run` calls `make test`, proves the sample again with `make sample`, runs `tests/stale_table.sh`,
`tests/resume.sh`, `make paths` and `make findings` on the sample, and runs `signoff run signoff/overdrive.toml`
whole. CI proves what the audit made rather than refining it again, so its cost
does not depend on how the tables came out. The sample covers sg13g2_dfrbp_2 and sg13g2_dlhq_1 at tt_1p20V_25C.
Their delay, transition, capacitance, internal power and leakage tables are run at the committed index, with no
refinement probes. The hold_rising rise_constraint table of sg13g2_dfrbp_2 is searched at every point of its
committed index and gated at the committed gate points, with no probes or rounds. A point whose search lands
further than one search resolution from the committed value, or a gate point that misses, leaves the table out and
fails the sample, with a message that names the table and the point. Every other constraint and pulse-width table
is kept after the cell passes at the kept value plus the search resolution and fails at it less, at each of the
table's index points, which is two margins where a search takes about eight, each margin a run of every history
of the bench that it reaches (State histories, below). `tests/stale_table.sh` then moves one
grid value of the committed hold table by twice its band and checks that the re-proof fails on it. The other four
cells are not rebuilt in CI; signoff judges their committed libraries. A full audit of all six cells is far past
CI's hour on 2 cores (Budgets, below).

Other cells and corners run through the program itself:

    build/cmake/overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --out lib --jobs 8

`--constraints hold_rising,setup_rising/fall` characterises only those constraint types (or, with `/rise` or
`/fall`, one table of a type) and keeps the cell's other constraint tables from the library under `--keep-from`
(by default `--out`), which must exist, after the verdict pairs above. `--reprove` proves the library under
`--keep-from` again instead of refining it, as CI does: delay, transition and power tables at its index, and the
constraint tables that `--constraints` names (every one where it names none) searched at its index and gated at its
gate points:

    build/cmake/overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --constraints hold_rising/rise \
        --reprove --keep-from lib --out build/lib --jobs 2

A bad input (an unknown kit such as nokit, an unknown cell, corner or constraint type, a garbled cell
description, a missing kit file, an unknown option or a value that does not parse) ends with an error that names
it, exit status 2, and nothing written. An audit that leaves any table or group out writes the rest, lists each
one as a miss, and ends with status 1: a constraint table that missed the band between grid points, a kept or
re-proved table that no longer reproduces, or anything whose run or search failed. A kept or re-proved table that
the committed library already lacks is listed too but does not set the status, because it was left out and listed
when that library was made. After the misses of a cell, one line gives the `--constraints` entries that name its
constraint tables left out (such as `hold_rising/rise`) and the count of its other parts left out, which is what
`make reaudit` reads.

## Sign-off

The project needs the machine's `signoff` command; it is the project's sign-off, and we write no check of our
own for anything it checks. It is configured in `signoff/overdrive.toml`, which includes the locked
`signoff/overdrive.limits.toml` (corners, cells and bars). Only a run whose last line reads `SIGNOFF PASS` is
signed off. While parts are missing the verdict is `SIGNOFF OPEN`, and every open part is a row of
`signoff/pending`, which CI prints.

`signoff run signoff/overdrive.toml` passes whole on the six cells at the three kit corners (a run on the
libraries of commit c3cc20b, `SIGNOFF PASS`). Its median error of delays and slews against the kit's tables, whose
bar for plain netlists is 25 percent, is 2.28 percent at tt_1p20V_25C, 1.94 percent at ss_1p08V_125C and 2.48
percent at ff_1p32V_m40C. Constraints, which it notes and does not judge, are 10.11, 8.59 and 11.89 percent from the
kit's. The
rows left in `signoff/pending` belong to the near-threshold corners, the device tables, the method and the later
releases, and to one pin capacitance kept on the slow ramp (D of sg13g2_sdfbbp_1 at ss_1p08V_125C, Pin
capacitance, below).

Mapping a design, whole timed paths and SDF are not among signoff's checks (`signoff help models`, "Yours to
test"), so they are ours, in `make paths` (Timed paths, mapping and SDF, below). The timed-path gate never stands on
`signoff/pending`, and CI fails when it misses.

## How a cell is characterised

Each cell has a description in `cells/` that names its pins, its Liberty state group, its arcs with
`timing_type`, `timing_sense` and `when`, and for every timed output edge a sequence of input changes. A
sequence starts the cell in a known state through its reset or an earlier clock or data edge, never from the
power-up state, and ends with the timed edge. Before the timed edge is measured, the bench checks that each
output sat at the opposite rail, and afterwards that it settled within 10 percent of the new rail.

The state group is written as the description gives it, and our own code evaluates the same group wherever it
needs the stored value (leakage states, the passive states of input power, whether a constrained pin matters). The
clock gate's enable latch is a statetable on the internal node `int_GATE`, with GCLK's `state_function`
`CLK * int_GATE` and the `clock_gate_*_pin` roles of its pins. A setup or hold bench whose constrained pin cannot
change the stored value at the bench's levels (SCD while SCE is low) is refused when the description is read.

Decks are ngspice templates in `decks/` (`arc_delay.sp`, `constraint.sp`, `pulse_width.sp`, `pin_cap.sp`,
`leakage.sp`, and `buffer_load.sp` for the buffer check of pin capacitance).
Models come from `cornerMOSlv.lib` at the corner's section, and the temperature is a `.temp` line of the deck, so
every section and temperature is its own deck load. The library header (units, thresholds, slew derate and index
templates) comes from the kit's Liberty of the same corner (`sg13g2_stdcell_slow_1p08V_125C.lib` for
ss_1p08V_125C, `sg13g2_stdcell_fast_1p32V_m40C.lib` for ff_1p32V_m40C, as `grids/corners.toml` lists them), and
the audit stops when that file's `nom_voltage` or `nom_temperature` is not the corner's. A corner the kit does not
ship takes the typical header. Within a deck, each point alters the PWL sources it moves and
the load capacitors in place (`alter @v_d[pwl] = [...]`, `alter @c_q[capacitance] = ...`). We avoid
`alterparam` with `reset` there, because `reset` reparses the kit's model files and cost about 0.35 s a point
here, as much as a run. The capacitance bench, whose current is a B-source expression, still uses them.

| Quantity | Measurement |
|---|---|
| Time axis | A probe run of the cell's first arc gives the reference delay (the time unit) and the delay per unit load. Edge spacing, settling time and the maximum time step are multiples of them, so the number of time points does not depend on the corner. |
| Input edge | A straight ramp whose 20 to 80 percent time is the slew index times `slew_derate_from_library` (the kit's thresholds), centred on the library's input threshold. |
| Delay | Input threshold crossing of the timed pin to the output's last crossing of the output threshold in its expected direction. |
| Transition | Time between the output's slew thresholds, divided by the derate. |
| Side states | Where an arc has several sequences for one output edge (the four CLK and D states of a reset arc), every point runs them all, because the slowest state changes across the grid. The delay is the slowest state's and the transition the largest of any state's. A state more than 10 percent or 5 ps below both at every grid point is not run between grid points. The description marks one of them `slowest = true`: the state with the largest delay at the kit grid's middle slew and load at tt_1p20V_25C. Its energy makes the arc's power table while it is within 2.5 percent or 1 ps of the slowest state there, so that a near tie does not flip the choice. Otherwise the slowest state's energy is taken and the library's header says so, because the order of the states can change with the corner (RESET_B to Q of sg13g2_dfrbp_2 at ss_1p08V_125C: 806.2 ps in the fourth state against 780.7 ps in the marked third). |
| Index | The kit's own 7 x 7 index of the cell, read from the kit's Liberty of the corner (the header's template where the corner has none), plus points where a direct run at a cell centre misses bilinear interpolation by more than 2.5 percent or 1 ps (4 rounds at most). Q of sg13g2_dfrbp_2 is refined to 0.5 percent or 1 ps (Known limits, below). A table that still misses is left out and listed. The loads of sg13g2_dfrbp_2 reach 0.6 pF, twice the template's. The probe run and the point where the slowest side state is checked stay on the template. |
| Pin capacitance | A constant current into the pin, C = I t / V, with t the time between the slew thresholds and V that voltage step, sized so that the pin takes the corner's stated slew (Pin capacitance, below). Rise and fall come from a charging and a discharging current. |

Every output is loaded with the same capacitance during a delay run, as signoff loads them, except where a cell's
description sets `other_output_load_ff`. Then each output's delay, transition and internal-power tables come from
runs of their own, with that output on the table's load and every other output on the fixed load. Only
sg13g2_dfrbp_2 sets it, at 10 fF, because its CLK-to-Q moves with Q_N's load (Known limits, below). Q's transition
moves with Q_N's load too, and not monotonically, so `transition_other_loads_ff` runs each point of Q's tables
three more times: with Q_N on 6.8 fF, where Q's transition peaks, on 0.6 pF, where it is least, and on Q's own
load, as signoff runs the cell. Q's transition at the point is then the middle of the values that lie within 10
percent or 2 ps of all four runs and within 5 percent or 2 ps of the run with Q_N like Q (limits `[other_output]`).
Where no value does, the table set is left out and listed with the runs' spread. The runs at the limits'
`[simulator]` options read Q's transition long, by up to 0.49 ps (1.55 percent at ss_1p08V_125C, Q on 1 fF) against
runs at the converged options below. So where the four runs leave a window narrower than 1.5 ps, or none, all four
are made again with `.option method=gear reltol=1e-4 trtol=0.001` (`converged_options`), in the side states whose
transition lies within 1.5 ps of the largest under some Q_N load, and the window is taken from those runs. At those
options our own test deck reads that transition within 0.011 ps of a run at a largest step of 0.25 ps
(`OtherOutputLoad.QClearTransitionAtSsAgainstConvergedRuns`). In a run of the audit outside the tree that made
every point of Q's tables again at the three kit corners (1,652 points), the middle of every window of 1.5 ps or
more lay at least 0.59 ps inside the window of the converged runs, and the middles of 10 narrower windows at
ss_1p08V_125C lay outside it. Q's delay and internal power still come from the first run with Q_N on 10 fF, so Q's
delay and transition are taken under different Q_N conditions. The probe run and the input-power runs still load
every output alike, so the time unit and the constraint benches do not depend on it. Times are held in seconds
inside the program and converted to the library's `time_unit` only when Liberty is written.

### Pin capacitance

An input's capacitance depends on how fast the pin moves, because the first stage inside the cell switches while
the pin moves and its Miller charge is drawn through the pin. CLK of sg13g2_dfrbp_2 at tt_1p20V_25C reads 2.79 fF
when the pin takes 20 ps between the slew thresholds, 2.97 fF at 40 ps and 4.47 fF on a ramp of 10 time units
(2.2 ns), which is what the libraries wrote before. OpenSTA takes the written value as a plain capacitor on the
driver, and the real pin loads its driver like the fast figure, so the slow one made every driver late (a
sg13g2_buf_1 into 4.47 fF is 4.4 percent slower than into the real pin at 40 ps).

The current is therefore sized so that the pin takes one stated slew per corner between the slew thresholds, with
every other pin in the side state of its bench (`[[capacitance]]` in the cell description). The first run is sized
for 3 fF, and a pin more than 5 percent off the stated slew is run again at a current scaled by the time it took,
then along the last two runs in log time against log current, for at most 4 runs (`grids/limits.toml`). At tt most
pins need two runs and a few need three. A pin still off after that, or one that never crosses both thresholds,
leaves its cell out with the reason.

| Corner | Stated slew | Why |
|---|---|---|
| tt_1p20V_25C | 40 ps | inside the window where both checks below hold for CLK of sg13g2_dfrbp_2 (about 30 to 60 ps) and D of sg13g2_dlhq_1 |
| ss_1p08V_125C | 70 ps | 40 ps scaled by the cells' reference delays at ss against tt (1.55 to 1.58 times) is 62 ps, and at 60 ps the fall capacitance of RESET_B of sg13g2_sdfbbp_1 (1.493 fF) is just below signoff's bound (1.497 fF) |
| ff_1p32V_m40C | 40 ps | scaled the same way (0.66 to 0.69 times) it would be 27 ps, and at 30 ps the fall capacitance of D of sg13g2_sdfrbpq_1 (2.70 fF) is below signoff's bound (2.75 fF) |

Two checks frame the choice. signoff compares the written value with the charge over the whole swing within a
factor of 1.35, and that charge holds the whole Miller charge (3.75 fF at CLK of sg13g2_dfrbp_2), so a slew that is
too fast fails there. The buffer check is our second simulation: the kit's sg13g2_buf_1 drives the real pin, with
the cell in its bench's side state, and its straight input ramp is searched (at most 12 runs, within the kit's delay
grid) until the pin moves in the stated slew. The same buffer and ramp then drive a plain capacitor of the written
value, and the two delays, buffer input 50 percent to pin 50 percent, must agree within 3 percent. A slew that is too
slow fails there. `BufferCheck` in `tests/test_buffer_check.cpp` runs it at tt on CLK of sg13g2_dfrbp_2 and D of
sg13g2_dlhq_1, both edges, and shows that the old slow-ramp values miss:

| Pin, edge | Into the real pin | Written value | Its delay | Slow-ramp value | Its delay |
|---|---|---|---|---|---|
| CLK of sg13g2_dfrbp_2, rise | 171.5 ps | 2.974 fF | +0.75 % | 4.466 fF | +4.41 % |
| CLK of sg13g2_dfrbp_2, fall | 174.3 ps | 2.882 fF | +0.63 % | 4.464 fF | +4.31 % |
| D of sg13g2_dlhq_1, rise | 173.5 ps | 2.297 fF | +0.90 % | 3.333 fF | +3.77 % |
| D of sg13g2_dlhq_1, fall | 175.7 ps | 2.232 fF | +0.78 % | 3.331 fF | +3.67 % |

The check is coarse. buf_1 needs an input ramp of 0.5 to 1 ns to slow its output to 40 ps, so the input ramp makes
up most of the delay, and 1 fF moves it by only about 3 percent. The same check on those two pins at ss (70 ps) and
ff (40 ps), run once outside CI with a small driver program, gave 0.61 to 0.72 and 1.19 to 1.70 percent for the new
values and 3.34 to 3.97 and 3.73 to 4.67 percent for the old ones.

D of sg13g2_sdfbbp_1 at ss_1p08V_125C has no stated slew that meets both checks. It reads 1.465 fF rise and 1.395 fF
fall at 70 ps, and signoff's charge over the whole swing (2.021 fF) needs at least 1.497 fF, which the rise reaches
only near 105 ps and the fall not by 125 ps, past the 101.4 ps that buf_1 can give the pin. It keeps the slow ramp
of 10 time units (`slow_ramp_pins` in `grids/corners.toml`, 2.396 fF), which passes signoff and loads the buffer
2.90 and 2.97 percent slower than the real pin, with the buffer's input ramp set so that the pin moves in 70 ps, and
it stands on `signoff/pending` with both figures. No `rise_capacitance_range` or `fall_capacitance_range` is
written, because OpenSTA 3.1 takes the range's maximum in its late analysis in place of `rise_capacitance`.

### Constraints and pulse widths

A constraint bench writes the cell's state with its sequence, then applies the constrained edge and the related
edge a margin apart, measured between their input threshold crossings. Setup, recovery and latch setup place the
constrained edge ahead of the related one by the margin, and hold, removal and latch hold place it after. The
earlier edge starts once the set-up steps have settled, and the run stops a settle time after the later one. A
pulse bench applies a pulse whose width is the margin; a pulse narrower than its full ramp is a triangle whose peak
lies where the two ramps meet. Every output carries the delay grid's smallest load (1 fF), and every output the
description names must pass (Q and Q_N of sg13g2_dfrbp_2). Each table is the least passing margin, which is also
Liberty's value, and the search is bisection on it. The pass criterion of each kind follows.

| Kind | Liberty | The margin passes when |
|---|---|---|
| flop setup, recovery | `setup_rising`, `recovery_rising` | the clock edge captures the new level, with CLK-to-Q at most 1.10 times its value with the data or reset edge far ahead |
| flop hold | `hold_rising` | Q takes the level captured from the old data within the same pushout, and never turns back across the glitch bound toward the new data |
| flop removal | `removal_rising` | the clock edge is ignored, so Q stays within the glitch bound of its reset level |
| latch setup | `setup_falling` | Q takes the new D, with D-to-Q at most 1.10 times its value while the latch is transparent |
| latch hold | `hold_falling` | Q stays within the glitch bound of its held level |
| release order | `non_seq_setup_rising`, `non_seq_hold_rising` (SET_B to RESET_B) | setup: Q follows the clear once SET_B is released, within 1.10 times its delay from SET_B with SET_B far ahead; hold: Q stays within the glitch bound of the preset level |
| clock gate enabling | `setup_rising` with the enable rising, `hold_rising` with it falling | GCLK pulses with CLK: it reaches within the glitch bound of VDD and returns, CLK-to-GCLK is at most 1.10 times its reference, and the pulse's width is within 10 percent of the reference pulse's |
| clock gate disabling | `setup_rising` with the enable falling, `hold_rising` with it rising | GCLK stays within the glitch bound of 0 until CLK's falling edge crosses its threshold |
| pulse width | `min_pulse_width` | the output changes within 1.10 times its delay after a wide pulse, and stays changed; GCLK of the clock gate, which follows a CLK high pulse, must make a whole pulse (within the glitch bound of VDD) within the same pushout |

In a clock gate's constraint runs CLK makes a whole pulse, whose high time depends on its own slew alone (the
slowest constrained ramp of the grid, 6 time units and a settle time), so that a gated pulse can be compared with
the reference run's width. The pulse-width benches load every output with the delay grid's smallest load, and
the high pulse width of sg13g2_slgcp_1 depends on that load, because GCLK filters a narrow pulse into it.

The glitch bound is 10 percent of VDD from the rail. The pushout reference is one run per slew of the edge the
delay is measured from, far on the passing side, and serves every run at that slew. Setup is searched with hold
generous and hold with setup generous: in a setup run the data does not move again after the clock, and in a hold
run it was written a settle time before it. A missing output edge fails the rules that expect one and is the normal
outcome of the others. A run that fails ends the search with its error and no value.

The search is bisection on the tree of intervals that halving the cold bracket gives (both full ramps and 6 time
units either way). It asks for both ends of the node it starts at together, and climbs to the parent node where the
ends do not straddle. It ends at the first node narrower than a quarter of the band at its passing end, the band
being 5 percent of the value or 2 ps, whichever is larger, and writes that passing end. It takes at most 24 runs.
Verdicts are taken in the order they were asked for, whatever order the workers return them in. Because every margin
run is a node end of the same tree, a cell whose verdicts rise with the margin gives the same value from any start,
so a search repeated at a committed index reproduces the committed value exactly. Constraint runs take a maximum
time step of half a time unit, at which halving it moves no search by its resolution.

Where a search starts depends on the values already found on its line of constrained slews. The first point of a
line starts cold, at the root. The second starts at the node at least four bands wide around the first point's
value. From the third on, the value is predicted along the line, through the two nearest values (a straight line)
and, from the fourth on, through the three nearest as well (a parabola). Where the parabola agrees with the line
within one search resolution, the search starts with a verdict pair on the node around the parabola's value, one
resolution wide, and it has ended in two runs when the cell passes at the upper end and fails at the lower one.
Otherwise it starts at the node two bands wide around the parabola's value, or around the line's where the two
differ by more than a band. A point that refinement adds on a line the table already had starts with the verdict
pair around the parabola through that line's three values nearest to it, unless the parabola strays more than four
bands from the straight line through the nearest two, where it starts at the node four bands wide around the
straight line. A point where two added lines cross starts at the node four bands wide around the value of the
table it splits.
A re-proof starts every search with the verdict pair on the node whose passing end is the committed value, so a
point that has not moved costs two margins. Runs and margins are one and the same for a bench of one history; each
margin of a bench with several histories runs them in turn (State histories, below).

We chose these starts by replaying searches on the 75 committed tables at tt_1p20V_25C against a stand-in cell
that passes just below each committed value (`bench/replay_starts.cpp`, built with `cmake --build build/cmake
--target replay_starts` and run on `lib/tt_1p20V_25C` at commit 9ada61c). Over the 2,928 points with two or more
neighbours on their line of constrained slews, a start at the node four bands wide around the previous value took
9.23 runs a search, a verdict pair one resolution wide around the line or parabola 8.28 (it ended in two runs at
only 117 points, because a prediction seldom lands within one resolution of the cell), and the starts above 7.22.
Over the 1,968 points of inner lines that the straight line between their neighbours misses by more than a band, as
where a probe splits an interval, the start around the straight line took 7.51 runs and the start around the
parabola 6.85.

Between grid points the tables are held to the band. A probe at the midpoint of every interval on the index lines
is a verdict pair: the cell must pass at the largest margin that the interpolated value lies within the band of and
fail at the least, the band being taken at that margin, because an error is measured against the direct value (for
an interpolated 100 ps the pair runs at 105.26 and 95.24 ps). A probe that misses adds its midpoint to its axis, for at most
3 rounds. The gate then takes the same verdict at points that no table run used: one third and two thirds along
every interval on the index lines, and inside every cell its centre and the points one quarter and three quarters
along the two axes. The centre is there because where both slews bend the same way, bilinear error peaks at the
centre at 4/3 of its value at those quarter points. A gate point that misses is not yet a verdict on the table. Its
coordinates join the index (rounded to the six digits Liberty is written with), the new grid points are searched,
and the table is probed and gated again at the points of the new index, for at most 2 such rounds. Only a table
that still misses is left out of the library and listed, with a direct search at each missed point giving its
error, and the audit then ends with status 1. Every audit prints the gate table, per constraint kind and per table,
with the runs that the centre points and the rounds took, and writes it to `build/reports/constraint_gate_CORNER.md`.

### State histories

A node that floats in the held state, between two off transistors or in the leg of a scan mux that is not
selected, keeps the charge that the last edge touching it left, and leaks toward its own level over microseconds
to milliseconds. That charge moves the capture boundary by several picoseconds. At ss_1p08V_125C, with D held high
through the open latch of sg13g2_dlhq_1 long enough for net9 and net7 to settle, D-to-Q at a setup margin of
23.17 ps is 1.23 times its transparent value, where 3 ns after D rose it is 1.09 times. At tt_1p20V_25C, SCE
hold of sg13g2_sdfbbp_1 at -135.69 ps pushes CLK-to-Q_N to 1.17 times its reference when SCE selected SCD until two
settle times before, and 1.10 times when the flop was written by its reset. Made from the histories below, the
committed tables hold 29.29 ps and -128.9 ps there, where the settled latch gives 1.088 times and the scan flop
1.097 times.

Every constraint and pulse-width bench therefore runs under several histories of its held state, and a margin
passes only when it passes under every one, so each table value is the worst of them. Each history has its own
reference runs for the pushout.

| History | Before the timed edges |
|---|---|
| as written | the description's sequence, the timed edges one settle time after its last step |
| settled | the same sequence, then held 10^9 time units (0.2 s at tt_1p20V_25C) |
| settled, then P pulsed | the settled state, then input P to its other level and back, one settle time each |
| P held at its other level, then returned | the sequence, P to its other level, held 10^9 time units, then P back one settle time before the timed edges |

An input P gets its two histories where its pulse leaves the stored value where it was, by the state group: a clock
edge that captures the value already held, a clear while the value is 0, data moving through an open latch or
master, the other leg of a scan mux. A sequence with no steps starts from the operating point, which is settled
already. The pulses of sg13g2_sdfbbp_1 give up to 14 histories for one bench. A history whose snapshot lies within
1 mV of an earlier one's at every node would repeat its runs and is not run (`same_state_mv` in `grids/limits.toml`).

net9 of sg13g2_dlhq_1 at ff_1p32V_m40C settles between 100 us and 10 ms, and held 10 ms and 1 s it reads the same
as the operating point, so the hold is long and its set-up run lets the time step grow to a fiftieth of it. Every
node of the state must then have moved by less than 1 mV over the last half of the hold, or the bench fails with
the node named. A transient can't place picosecond edges a tenth of a second in, so steps after a hold start from a
snapshot of the held state, a set-up run of its own, and a settled history always starts its points from a
snapshot, also with `--whole-sequence`.

A gate or probe pair does not run every history. Before the first pair after a grid stage, each history is tried
at every grid point a band below the table. One that passes there at all four corners of a grid cell (both ends of
an interval on an index line) lies more than a band below the table around it, as a side state of a delay arc may,
and is not run at the pairs inside it. The gate report lists, per table, the histories run and those that came
within a band of the table at some grid point. Runs of one margin go one history after another, and the first that
fails ends the verdict: in a search the history that has failed the most margins of the table goes first, at a pair
the one near the table at the most grid points.

The histories cover one input moved at a time. Two inputs moved together, pulses of other widths and a pulse right
after the recent write are not run; the tests `StateHistory.LatchSetupOfDlhq1FromTheSettledState` and
`StateHistory.ScanEnableHoldOfSdfbbp1AfterAClockEdgeThroughScd` hold the committed tables against hand-written
decks of the two cases above. Because each value is the worst of its histories, it can be pessimistic for a cell
whose state came about one particular way, by as much as the histories differ.

### Internal power and leakage

Energy is taken from the same kind of run as a delay and kept per transition, in the library's capacitance unit
times its voltage unit squared (pJ with the kit's header). For a run's window, from the start of the timed edge to
the end of its settle time,

    E = Q(VDD) * VDD - P(leakage) * T(window) - C(load) * VDD^2 * (outputs that rose)

where Q(VDD) is the charge the VDD source delivered and P(leakage) the cell's mean leakage (cell_leakage_power).
Only an output that rose through VDD/2 had its load charged from VDD. The C VDD^2 is taken out whole, so the
library's internal energy plus the tool's switching energy (half C VDD^2 a transition) adds up to what the supply
delivered over a cycle when the data changes only while CLK is low. A falling CLK edge in a state whose next state
differs from Q has no group, so a design whose data changes while CLK is high is under-counted.

| Group | Runs | Table |
|---|---|---|
| `internal_power` of an output, `related_pin` the arc's input | the delay runs of the arc, no extra run | input slew by load, on the delay table's index; the marked slowest side state where there are several, unless another is slower (Side states, above) |
| `internal_power` of an input, one per state with its `when` | the pin rising, and rising then falling, in every stored state where neither edge changes the stored value (the state group decides) | input slew, one axis, at the smallest load |
| `leakage_power`, one per stored state with its `when` | two runs of `leakage.sp` per state | one value; `cell_leakage_power` is the mean |

An input's groups carry the levels of every other pin in their `when`, so a power tool weighs each state's energy
by how often the cell sits in it. A clock pin of a flop gets no group for a state in which its edge captures a new
value, because that energy is in the output's group. Its falling edge in such a state captures nothing and still
draws energy, which the library does not hold.

Where one edge moves two outputs (Q and Q_N of sg13g2_dfrbp_2 on a CLK edge, or on RESET_B), each output's group
holds the energy of the whole run, as signoff reads each group against the whole run. A tool that adds both
groups, as OpenSTA's `report_power` does, counts that edge's internal energy twice for this cell. The two groups of
sg13g2_dfrbp_2 come from different runs, each with the other output on 10 fF, and each run takes out the C VDD^2 of
every output it charges on that output's own load. At tt_1p20V_25C their rise plus fall from CLK at 18.6 ps and
1 fF is 62.21 fJ for Q and 62.61 fJ for Q_N, where signoff's run with both outputs on 1 fF gives 62.16 fJ (signoff
run on the libraries of commit 1e457cb).

An energy of a femtojoule or less is set by the window more than by the edge. Floating nodes keep drawing charge
for microseconds after an edge, and our window ends 12 time units after it, so the SCD pin of sg13g2_sdfrbpq_1
with SCE low reads 0.046 fJ (rise plus fall) where signoff's longer run finds 0.52 fJ. Energies of a few fJ and
more agree with signoff within 1 to 4 percent (signoff run of this landing).

Leakage states are enumerated from the state group: every combination of input levels, with each stored value
that the inputs allow (a clear forces 0, a preset 1, an open latch follows D). With clear and preset both
asserted, the outputs take the levels of clear_preset_var1 and clear_preset_var2, and the leakage run of that
state is what checks them: sg13g2_sdfbbp_1 holds Q high and Q_N low with RESET_B and SET_B low, and a cell whose
run shows other levels is left out. The clock gate's states come from its statetable, with both values of the
latch where CLK is high. sg13g2_dfrbp_2 has 12 states, sg13g2_dlhq_1 6, sg13g2_dllrq_1 10, sg13g2_sdfrbpq_1 48,
sg13g2_sdfbbp_1 80 and sg13g2_slgcp_1 12. Each state is written from reset, or through an open latch, by a
generated sequence, then held. Floating nodes inside the cell settle through leakage over tens of microseconds at
1.2 V (the supply current of sg13g2_dlhq_1 fell from 4.5 nA at 5 ns to 0.28 nA at 1 us after its last edge), so
the bench holds the state for 10^6 time units and lets the time step grow to a tenth of a window. It then
integrates every source over two windows of 10^5 time units each. The value is the later window's mean power, once
the two agree within 1 percent. Every source counts, because an input held high feeds gate leakage into the cell
(about 12 percent of the total in state D & GATE & Q of sg13g2_dlhq_1). An output that leaves the glitch bound
of its intended level in either window fails the state, and the cell's leakage and power are left out and listed.
Leakage decks lower ngspice's convergence floor on currents (`abstol`) from its default of 1 pA to 1 fA, because
an NMOS of these cells carries 0.155 pA at 0.05 V and -40 C. At the kit corners, where a state of sg13g2_dlhq_1
draws 250 to 560 pA, that moved no state by more than 3e-5 percent at tt_1p20V_25C and ff_1p32V_m40C (measured
with a program outside the tree), so the committed leakage tables, made before the change, stand.

## Simulator, workers and cache

`--jobs` workers (default: the number of cores) are forked at start. Each owns one libngspice session, runs in
its own folder `build/run/wNN/` beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` and one ngspice
thread, and keeps the last deck it loaded in `deck.sp`. A worker ends after 40 deck loads and the pool starts
another, because ngspice's time to load a deck grows with every circuit a session has loaded (0.23 s a load over
the first 50 loads of a constraint deck of sg13g2_sdfbbp_1, 1.4 s after 300). Every run is its own job, sent as one JSON line and answered
with one. A worker that returns a result takes the oldest waiting run of the deck it holds, or else a run of the
deck with the most runs waiting, because loading a deck costs about as much as a run. Each result goes straight
back to the part that asked for it (a search, a table's verdicts, a delay table's refinement round, a leakage
window), which asks for its next runs at once. After the probe run every stage is on the workers together, so no
worker waits for the slowest run of a round or for the tail of a stage. A part's next runs depend only on its own
results, never on what else has come back, so the written libraries do not depend on the worker count or on which
worker finished first. The audit prints each stage's runs, the time its last run came back, and how often the
workers loaded a deck.

A run fails, and no value stands in for it, when ngspice prints an error or a time step too small, asks to exit,
ends short of its stop time, or passes the accepted time point limit of `grids/limits.toml`. The cache
(`build/cache/`) holds raw observations only (threshold crossings, extremes, final values and supply charge);
every delay, slew and capacitance is computed afresh from them. Its key is a SHA-256 of the deck text, the point's
parameters, altered sources and observation request, every file reached through `.lib` and `.include`, the OSDI
binaries that `.spiceinit` loads, `.spiceinit` itself and the ngspice version.

Every number goes to ngspice with nine significant digits, in the deck text and in the `alter` commands alike.
Altered sources used to be sent with twelve, and an altered edge meant to fall with an edge of the deck text then
lay a fraction of a femtosecond from it. Two breakpoints 1e-19 to 1e-18 s apart stop a transient with a time step
too small, and that left 18 input power groups of sg13g2_sdfbbp_1 out at ss_1p08V_125C and ff_1p32V_m40C, where
RESET_B and SET_B fall together (`Session.AlteredEdgeMeetsAnEdgeOfTheDeckText`). The cache key holds the point's
values, not their text, so runs cached before the change were made with twelve digits. Rebuilt by CI with nine
digits (commit ad75e05), the sample's libraries agree with the committed ones of tt_1p20V_25C, made with twelve, within
0.023 ps in delay, 0.05 ps in transition and 0.009 fJ in energy, and every constraint, capacitance and leakage value
is the same.

Several audit processes can share one cache, each with its own `--build` folder holding a `cache` link to it,
because an entry is written whole under its key and renamed into place. A corner can therefore be split by cell and
by `--constraints` across processes, and an audit run again with every run in the cache writes the same libraries
in seconds. The committed libraries were made that way (How the committed libraries were made, under Budgets).

### Set-up snapshots

Every point of a delay, input-power, constraint or pulse-width deck shares the deck's set-up sequence, the edges
that write the stored state before the timed edges. That sequence is simulated once per deck, as a cached run of
its own that ends half a time unit (`lead_in_units` in `grids/limits.toml`) before the earliest timed edge of any
point. The voltage of every circuit node at that time, the cell's internal nodes included, goes into the points'
deck as `.ic`, and each point then simulates only the lead-in and its timed edges, with every source starting at
its last set-up level. A point is written in whole-sequence time, moved to start at the snapshot and its
observations moved back, so the measurements see the times a whole run would give.

The state is the one the sequence reaches, not a DC state. A node between two off transistors (net9 of
sg13g2_dfrbp_2, pushed to -0.20 V by an edge) still drifts through leakage and drifts on from the snapshot as it
would have. Only the outputs see a point's loads, so every output must have moved by no more than 1 mV over the
snapshot's last time unit (`window_units`, `settled_mv`). Otherwise the snapshot fails, and every point of its deck
fails with its error and no value. The state is part of each point's deck text, so it is part of every point's
cache key, and a point is never taken from the cache of another snapshot.

The points start without `uic`. ngspice finds their operating point with every node of the `.ic` held at its
snapshot value and then lets go. The PSP devices that `.spiceinit` loads have nodes of their own (`#gp`, `#si`,
`#noi`), which ngspice makes after it has read the deck, so no `.ic` can name them. With `uic` they start at 0 V.
In a hand-written setup deck of sg13g2_dfrbp_2 at tt_1p20V_25C, run in the ngspice program from such a state, Q
then crossed half VDD within 0.02 ps of the start. Solved with the other nodes held, they are consistent, and the
same deck gave CLK-to-Q within 0.006 ps of its whole sequence.

The probe keeps the whole sequence, because the time unit it finds is not known before it. Leakage decks keep theirs
too, because each state's two windows follow a hold of a million time units that is the measurement itself, and so
do pin capacitance decks, which run one to four points each and hand the pin from a held source to the ramp
current inside the run. `--whole-sequence` runs every point with its set-up, as before the snapshots, to compare
the two.

Measured against whole-sequence runs at the first index point of tt_1p20V_25C, on the tests' fixed time axis and
with the search resolution cut to about 0.01 ps (`Snapshot` tests):

| Constraint | From the snapshot | Whole sequence |
|---|---|---|
| setup_rising D of sg13g2_dfrbp_2 | 124.455 ps | 124.484 ps |
| hold_rising D of sg13g2_dfrbp_2 | -36.159 ps | -36.217 ps |
| setup_falling D of sg13g2_dlhq_1 (latch transparent through the set-up) | 93.958 ps | 93.972 ps |
| setup_rising GATE of sg13g2_slgcp_1 (enable latch) | 92.364 ps | 92.369 ps |

Reference and pushed-out delays agree within 0.04 ps. A boundary that moves by a few hundredths of a picosecond
can still end a search one bisection step away where a trial falls between the two boundaries. At the product's
resolution of 1.56 ps, setup of sg13g2_dfrbp_2 above ended at 124.475 ps from the snapshot and 125.707 ps with
the whole sequence, both correct within their resolution.

Delays and transitions from the snapshot and from the whole sequence differ by about the integration's own error
at the committed tolerances. At the preset arc of sg13g2_dllrq_1 (640.8 ps and 3.8 fF), on the fixed time axis of
the tests, the snapshot gives a transition of 44.62 ps and the whole sequence 44.51 ps, while both benches at
reltol 1e-6 and a twentieth of the time step give 44.02 ps, so the tolerances stay as they are
(`Snapshot.DelayAndTransitionAgainstTheWholeSequence` holds the two within 0.5 percent there).

An audit prints a progress line every 500 runs: the cells and constraint tables done of all, the runs so far with
those from the cache, and the stage of each open table. Because every result is in the cache the moment it comes
back, an audit that is killed resumes where it stopped when it is started again, and writes the same libraries.
`tests/resume.sh`, which CI runs after the sample, repeats the sample in a copy of the project whose cache lacks 1
in 16 of its entries, kills it once 20 of those runs are back, starts it again, and requires both libraries to be
byte-identical to the sample's. The worker count is left out of the command line that each library records,
because it changes no result.

## Findings against the shipped tables

`make findings` reads the kit's Liberty of each kit corner that has libraries under `lib/` and, for every table it
ships for our six cells (delay, transition, each constraint kind, pin capacitance, internal power, leakage), takes
each of its index points, interpolates our table there, and suggests an action. A kit scalar is compared at each of
our points, and a kit point past the ends of our index is "missing from ours", so nothing is extrapolated. A table
of ours that the kit lacks is "missing from the kit", once per table. Tables are matched by pin, related pin,
`timing_type` or power group, and `when`, whose literals are compared as a set ("(D * !Q)" is "!Q & D").

The error is ours against shipped, in percent of the shipped value (or of the band's floor where that is larger, so
a value near zero stays finite), and in picoseconds for constraints, whose values cross zero. The bands are in
`grids/findings.toml`. They are lopsided, because our plain netlists have no wiring and are expected to be faster:

| Quantity | Shipped optimistic (ours larger) | Shipped pessimistic (ours smaller) |
|---|---|---|
| delay, transition | by more than 10 percent and 5 ps | by more than 25 percent and 5 ps |
| constraint | by more than 10 ps | by more than 25 ps |
| pin capacitance | by more than 10 percent and 0.1 fF | by more than 25 percent and 0.1 fF |
| internal energy | by more than 10 percent and 1 fJ | by more than 25 percent and 1 fJ |
| leakage | by more than 10 percent and 10 pW | by more than 25 percent and 10 pW |

A constraint whose shipped and measured values have opposite signs, both beyond 10 ps, is "sign differs", and
anything else is kept. Where the kit ships one table of every state and ours is split by condition (SCE of the scan
flops, under `D*!SCD` and `!D*SCD`), the kit's value at each point meets the larger of ours there, which is the
limit a tool that knows no state must meet. The full list is `build/findings/findings.csv` (bulk, not committed).
`doc/findings.md` gives the counts per action, arc class and corner, the median and 90th percentile of the errors,
and the worst findings of each class, and `doc/findings_CORNER.png` draws the histograms with `gnuplot/findings.gp`.
Both were made by `make findings` on the committed libraries at commit c3cc20b.

| Action | tt_1p20V_25C | ss_1p08V_125C | ff_1p32V_m40C |
|---|---|---|---|
| keep | 4553 | 4515 | 4633 |
| shipped optimistic | 1538 | 1543 | 1494 |
| shipped pessimistic | 689 | 718 | 655 |
| sign differs | 7 | 11 | 5 |
| missing from ours | 703 | 703 | 703 |
| missing from the kit | 752 | 752 | 752 |

Clock-to-output delays are 2.24, 2.12 and 2.56 percent faster than the kit's at the median at tt, ss and ff, as
expected without wiring. Our pin capacitances, taken at the stated slews, are -4.65, -2.83 and +0.57 percent from
the kit's at the median, and 9, 12 and 16 of the 66 shipped values at tt, ss and ff are now called optimistic
(against 47, 47 and 46 with the slow ramp, commit 58fbb4f). Most of them are on GATE and GATE_N of the latches and
GATE of the clock gate, whose fall value the kit gives well below its rise, and three at ss are on D of
sg13g2_sdfbbp_1, which keeps the slow ramp. The kit's minimum pulse widths grow with the slew (4.14 ns at
2.5 ns slew at every corner) where ours reach at most 0.81, 1.11 and 0.59 ns at tt, ss and ff, because a pulse of
ours may be a triangle. Every "missing" row is internal power or leakage, whose groups the kit and we split by
different states.

CI runs `make findings` on the sample's rebuilt libraries (sg13g2_dfrbp_2 and sg13g2_dlhq_1 at tt_1p20V_25C) and
redraws its histogram, with gnuplot from Debian's packages.

## Timed paths, mapping and SDF

The tables are judged one arc at a time by signoff. `make paths` judges them in use: a small design made of our
cells only is mapped by Yosys with each corner's merged library, timed by OpenSTA, and run at transistor level in
ngspice, and every path end's arrival is compared. The design is `tests/cases/paths/paths.v`, and its stimulus and
loads are in `tests/cases/paths/bench.toml`.

| Part | Cells | Written as |
|---|---|---|
| shift chain of three, each Q into the next D, reset low | sg13g2_dfrbp_2 | RTL, mapped by `dfflibmap` |
| Q into a 47 fF output with Q_N open | sg13g2_dfrbp_2 | RTL |
| Q and Q_N each into a 47 fF output | sg13g2_dfrbp_2 | instance |
| latch open while CLK is high, fed by the chain | sg13g2_dlhq_1 | RTL, mapped by `dfflibmap` |
| clock gate whose GCLK clocks two flops in series | sg13g2_slgcp_1, sg13g2_dfrbp_2 | gate instance, flops RTL |
| two scan flops in series, SCE held low | sg13g2_sdfrbpq_1, sg13g2_sdfbbp_1 | instances |
| latch open while CLK is low, after the first scan flop | sg13g2_dllrq_1 | instance |

`yosys/map.ys` runs `proc`, `techmap` and `dfflibmap` and fails, listing them, when any cell of Yosys's own library
is left. The library holds sequential cells only, so that also catches a flop which `dfflibmap` would build from
library flops and gates (set and reset together, a falling clock, an enable). The program then reads the mapped
netlist and writes the SDC: one clock on `clk` with a 20 ns period, propagated through the clock gate, 80 ps on
every input (`set_input_transition`, so the clock source is an ideal ramp), the output loads, case analysis on the
held inputs, and no input delays, so that every reported path starts at a clock edge. The path ends are every
output port and every data pin (a pin with setup timing) whose net a cell output drives, one per net.
`sta/timed_paths.tcl` reports each end and edge with `report_checks -rise_to` or `-fall_to` in JSON, which gives
the launching clock edge. The JSON holds four digits, so the arrival and slew are read again from the driving pin's
properties, and the two must agree. OpenSTA's reset and set arcs stay disabled while the paths are timed, because
they would merge the reset's slew into the Q nets, and are enabled before `write_sdf`, which otherwise writes them as
zero. `sta/read_sdf.tcl` reads the SDF back in a fresh OpenSTA. Both runs fail on any line that begins with Warning
or Error, a non-zero exit, or a script that stops before its last line.

The deck `decks/paths.sp` instantiates the kit's subcircuits in their `.subckt` port order, with the corner's models
and temperature, ideal ramps of the stated slews (the same ramps as the characterisation benches), the output loads
and no wires, as in OpenSTA. The clock's half period is four times the longest path delay that OpenSTA reports, the
input `d` toggles in each low phase, and the reset is released half a period before the first edge. The first cycle
is not compared. Each crossing of an end's output threshold is timed from the latest clock crossing, at the clock
port, in the direction of the edge that OpenSTA says launches it (the falling edge for the latch open while CLK is
low). The gate fails when the error |STA - ngspice| / ngspice of any crossing is above 10 percent, when an end never
rises or never falls, or switches twice between two clock edges, and on any report or line that does not parse.
Slews are printed beside the delays and are not gated.

OpenSTA's `write_sdf` leaves out the release-order checks of sg13g2_sdfbbp_1 (`non_seq_setup_rising` and
`non_seq_hold_rising` of SET_B against RESET_B), so `make paths` adds them to `paths.sdf` as
`(SETUP (posedge SET_B) (posedge RESET_B) ...)` and `(HOLD ...)`, interpolated from our tables at the 80 ps slews of
both ports. `report_annotated_check` has no row for non-sequential arcs, so `sta/read_sdf.tcl` lists every such arc
with its annotation and value, and the run fails unless both are annotated with the values in the file.

Seven SDF entries are compared with the tables they came from, within 0.1 percent: CLK to Q rise and fall and
RESET_B to Q fall of the flop with Q_N open, at the 80 ps port slew and the 47 fF load, SETUP of D rising and
falling of the first flop of the chain, and the release-order SETUP and HOLD of the scan flop. Rise and fall of CLK
to Q differ by 14.9 percent there (commit 1e457cb), and the release-order setup is positive where its hold is
negative, so a swapped edge or check, or a doubled value, shows
(`PathTools.ReleaseOrderChecksOfTheScanFlopReachTheSdfAndOpenSta`).

At tt_1p20V_25C (`make paths` on commit c3cc20b, `doc/paths_tt_1p20V_25C.md`), the 24 ends and edges agree within
4.5 percent:

| End | Path | STA (ps) rise / fall | ngspice (ps) rise / fall | Error (%) rise / fall |
|---|---|---|---|---|
| _07_/D | chain flop 1, CLK to Q | 240.72 / 211.28 | 251.45 / 218.05 | -4.27 / -3.11 |
| _12_/D | chain flop 2, CLK to Q | 247.17 / 216.46 | 256.87 / 222.71 | -3.78 / -2.81 |
| _06_/D | chain flop 3, CLK to Q | 243.67 / 213.44 | 253.46 / 219.64 | -3.86 / -2.82 |
| latch_q | chain flop 3, then the open latch D to Q | 438.81 / 380.76 | 452.57 / 392.06 | -3.04 / -2.88 |
| gated_q[0] | clock gate CLK to GCLK, then gated flop 1 CLK to Q | 351.81 / 319.56 | 367.96 / 332.04 | -4.39 / -3.76 |
| gated_q[1] | clock gate CLK to GCLK, then gated flop 2 CLK to Q | 349.62 / 317.56 | 365.79 / 330.3 | -4.42 / -3.86 |
| q_open | CLK to Q into 47 fF, Q_N open | 310.29 / 269.96 | 319.66 / 276.24 | -2.93 / -2.27 |
| q_both | CLK to Q into 47 fF, Q_N into 47 fF | 310.29 / 269.96 | 301.32 / 265.32 | 2.98 / 1.75 |
| qn_both | CLK to Q_N into 47 fF, Q into 47 fF | 239.83 / 268.6 | 240.59 / 269.53 | -0.316 / -0.345 |
| lockup/D | scan flop 1 (sg13g2_sdfrbpq_1), CLK to Q | 197.38 / 203.45 | 200.2 / 205.25 | -1.41 / -0.875 |
| scan_q | scan flop 2 (sg13g2_sdfbbp_1), CLK to Q | 327.8 / 280.2 | 336.5 / 286.35 | -2.59 / -2.14 |
| lockup_q | CLK falling, GATE_N to Q of sg13g2_dllrq_1 | 250.07 / 199.92 | 255.34 / 204.05 | -2.06 / -2.03 |

The seven SDF entries agree with their tables within 0.0004 percent. The other two corners (`make paths` on the
same commit, `doc/paths_CORNER.md`) agree as closely:

| Corner | Worst end and edge | Worst error | Worst SDF entry |
|---|---|---|---|
| tt_1p20V_25C | gated_q[1] rise | -4.42 % | 0.0004 % |
| ss_1p08V_125C | gated_q[1] rise | -4.58 % | 0.0002 % |
| ff_1p32V_m40C | _07_/D rise | -3.98 % | 0.0005 % |

q_open and q_both are the same table read at the same point, so their two errors show the class's spread at
80 ps and 47 fF (Known limits, below). The flops of the chain and the gated flops, which `dfflibmap` maps with Q_N
open, drive light loads, where the table with Q_N on 10 fF is up to 5 percent fast, and most of their paths' error
is that.

A corner that lacks a cell of `ci/committed.toml` is not timed, and `make paths` checks that each missing cell and
each kit corner without libraries stands on `signoff/pending`.

### Known limits

Liberty indexes a delay table by its own output's load, and CLK-to-Q of sg13g2_dfrbp_2 moves with Q_N's load (Design
review, R3-1): a lightly loaded Q_N swings fast, and its Miller charge loads the node it shares with Q. At
tt_1p20V_25C with an 18.6 ps clock edge and Q on 1 fF, Q rises in 221.27 ps with Q_N open and in 200.08 ps with Q_N
on its max_capacitance of 0.6 pF. Their ratio, 1.1059, is above 1.05 / 0.95 = 1.1053, so no one table value lies
within 5 percent of both ends. This class of arcs, the delay of Q against direct runs with Q_N anywhere from open to
its max_capacitance, is therefore held to the specification's wider bound, at 6 percent or 2 ps. With both outputs
loaded alike, as the tables were made before, the same test found CLK-to-Q up to 10.04 percent pessimistic and 6.13
percent optimistic (commit dc09bf3).

The tables are made with Q_N on 10 fF, the load that splits the two ends at that point (-5.02 and +5.04 percent),
and Q's tables are refined to 0.5 percent or 1 ps, so that interpolation takes little of the bound (How a cell is
characterised, above). `OtherOutputLoad.QWithinTheClassBandFromQnOpenToItsMaxCapacitance` runs our own decks at
every kit corner, 18 CLK-to-Q points and 5 RESET_B-to-Q points a corner with Q_N open or at 0.6 pF, and holds each
to the bound. RESET_B to Q is the slowest of the clear arc's four side states. On the libraries of commit 1e457cb
the worst of its 123 comparisons is +5.40 percent (tt_1p20V_25C, 18.6 ps, Q on 12.45 fF, Q_N at 0.6 pF, rise), the
most optimistic -5.02 percent, and 9 are past 5 percent, all with Q_N at 0.6 pF at the 18.6 ps edge. RESET_B to Q
lies within -4.58 and +4.03 percent. A light Q_N load makes every table slightly optimistic and a heavy one
pessimistic, by up to these figures.

Q's transition moves with Q_N's load as well, and not monotonically. At ss_1p08V_125C, with RESET_B falling on a
38.1 ps ramp and Q on 1 fF, converged runs put Q's fall at 29.21 ps with Q_N at 0.6 pF and 34.97 ps with Q_N on 7.5
fF, near its peak (the two tests below). One value within p percent or 2 ps of both needs p of 8.97, so this second
class, Q's transition against direct runs with Q_N anywhere from open to its max_capacitance, is held to 10 percent
or 2 ps. In the test's runs at tt_1p20V_25C and ff_1p32V_m40C the 2 ps floor alone covers the spread. The tables made
with Q_N on 10 fF sat near the peak, so they were up to 17.61 percent pessimistic against Q_N at 0.6 pF and 9.95
percent against Q_N like Q (commit 0c172cb). Each point is now the middle of the window that four runs allow, from
converged runs where that window is narrow (How a cell is characterised, above), and the window also keeps it within
5 percent or 2 ps of the run with Q_N like Q, which is how signoff runs the cell.
`OtherOutputLoad.QTransitionFromQnOpenToItsMaxCapacitance` runs our own decks at every kit corner for CLK to Q rise
and fall and RESET_B to Q (the largest transition of the four side states), at slews of 18.6 ps, 38.1 ps and 2.507 ns
and Q loads of 1, 2.4, 6.8 and 46.8 fF, with Q_N open, like Q, on 7.5 fF (a load the characterisation does not run)
and at 0.6 pF. Each corner's runs go through one ngspice process, first at the characterisation's options with 20 ps
steps. Each comparison above 0.8 of its bound there runs again at the converged options, which judge it, and each
such pair must agree within the 0.2 of the bound that the other comparisons keep. Of the clear arc, a comparison run
again takes the side states whose first run lies within twice that 0.2 of the largest. On the libraries of commit
c3cc20b, 36 of its 432 comparisons ran again, and their first runs read up to 0.31 ps long. The worst comparison is
-9.00 percent, 0.900 of the bound (ss_1p08V_125C, CLK to Q rise, 38.1 ps, Q on 1 fF, Q_N on 7.5 fF, a converged run).
With Q_N like Q the worst is -3.83 percent, 0.767 of 5 percent or 2 ps (ss_1p08V_125C, RESET_B to Q, 38.1 ps, Q on
6.8 fF), and 41 comparisons lie past 5 percent or 2 ps, none with Q_N like Q.
`OtherOutputLoad.QClearTransitionAtSsAgainstConvergedRuns` holds the point of issue 51 (ss_1p08V_125C, RESET_B to Q,
Q on 1 fF, Q_N at 0.6 pF, RESET_B at 18.6 and 38.1 ps) against runs converged in their step, which a halving of the
0.5 ps step moves by 0.003 ps: the table's 31.86 ps is +9.07 percent, 0.907 of the bound, where the libraries of
commit b27e238 were +10.11 percent, past it. On those earlier libraries the fresh reviewer found the interpolation
between index lines within 0.85 of the class bound, in a study of its own on the scratch sweep; it was not run again.
The 6.8 fF was chosen from a sweep of 7,380 runs of a scratch deck outside the tree (Q_N open, like Q and on 12 loads
up to 0.6 pF, then finer from 4.5 to 12 fF), which put the peak between 6.8 and 9 fF. The test does not cover Q_N's
own tables.

signoff loads both outputs alike and holds each table to 5 percent or 2 ps, which Q's delay and transition tables
meet at the points it runs. At the grid point of the widest delay spread (18.6 ps, 1 fF) a Q_N on 1 fF is near the
open end, so that check of the delay has little margin there: the fresh review of the 10 fF put the table 4.61
percent below such a run, in a probe of its own outside the tree. Q_N's own tables moved by less than 0.5 percent
with Q's load in a sweep of 576 runs of a scratch deck outside the tree, which also chose the 10 fF. sg13g2_sdfbbp_1,
the other cell with two outputs, keeps both alike, and no test loads its Q_N open or at its max_capacitance. A probe
of the second review at ss_1p08V_125C (18.6 ps, Q on 1 fF) found its Q's transition spread over Q_N's load inside
2 ps and its delay spread 3.8 percent. The loads were chosen at the kit corners only, and no low-voltage library
has been made. There the second review's probe found both classes past their bounds (Design review, R47-1 and
R47-2), so those tables will be left out and listed when the corners are built, and the row stands on
`signoff/pending`.

The stated slews must lie within the slews of every delay table of the library, or the run stops. The low-voltage corners will need
slews of their own in the bench, because their index is scaled by the corner's slower edges.

## Throughput

`bench/throughput.sh` characterises sg13g2_dlhq_1 at tt_1p20V_25C from an empty cache, with only its hold_falling
rise_constraint built afresh and the other constraint tables kept after their verdict pairs, once on 2 workers
pinned to 2 cores and once on one worker per core. It prints wall time, CPU time, the cores kept busy, the runs, the
CPU a run and the mean runs a search. It fails when the two libraries differ apart from their command line, and when
the workers' own count of their CPU, which the audit prints, is more than the whole process tree's or less than half
of it. It is not part of CI. The CPU a run in the table below is its CPU over its runs, worked out afterwards for
commits that did not print it. On this 8-core machine, before the change of search starts (commit 6af79ff), after it
(commit 9ada61c), and with the set-up snapshots (commit 9951e87, with nothing else running):

| Commit | Workers | Wall (s) | CPU (s) | Busy cores | Runs | CPU a run (s) | Runs a search |
|---|---|---|---|---|---|---|---|
| 6af79ff | 2 | 239.4 | 414.2 | 1.73 (86 %) | 1,954 | 0.212 | 8.6 |
| 6af79ff | 8 | 123.7 | 485.8 | 3.93 (49 %) | 1,954 | 0.249 | 8.6 |
| 9ada61c | 2 | 265.7 | 521.4 | 1.96 (98 %) | 1,958 | 0.266 | 8.69 |
| 9ada61c | 8 | 73.3 | 515.1 | 7.03 (88 %) | 1,958 | 0.263 | 8.69 |
| 9951e87 (snapshots) | 2 | 70.0 | 137.0 | 1.96 (98 %) | 1,999 | 0.069 | 8.69 |
| 9951e87 (snapshots) | 8 | 25.6 | 187.1 | 7.31 (91 %) | 1,999 | 0.094 | 8.69 |

The busy share is the figure to compare. The CPU time of one and the same set of runs varies by a fifth from run
to run here: a second run of 6af79ff on 2 workers took 296.5 s and 514.1 s of CPU, and two runs of commit d3e7ce1,
whose runs are the same in number, took 480.2 and 492.2 s of CPU on 2 workers and 487.6 and 540.0 s on 8. The
libraries of every run were identical apart from their command line, before and after the change. With the
snapshots a run costs 0.26 to 0.36 times what it did on this table, whose runs are mostly constraint runs of
the latch.

The mean runs a search did not move on this table. Only 8 of its 42 searches have two neighbours on their line of
constrained slews, 8 start cold or from one neighbour, and the 26 points that probes added took as many runs in all
from the parabola as from the straight line. A start now also asks for both ends of its first node together, which
costs a run where the upper end fails. Over the 409 searches of a whole cell the mean fell from 8.44 to 7.23
(Budgets, below).

## Budgets

CI must end within 60 minutes on a 2-core machine, and each stage within its share below once every part of the
project has joined it. The measured column is one `.ci/run` on a clean clone of commit 2f43840 with an empty HOME,
pinned to cores 0 and 1 with taskset, where the packages were already installed, while the other cores were idle.
The column before it is the same on commit 68e3809, before the state histories. Runs of one commit on this machine
have varied by 10 percent or more in total time, so a stage's time here is good to about that.

| Stage | Measured on 2 cores | Before the state histories (commit 68e3809) | Budget |
|---|---|---|---|
| packages | 0 s | 0 s | 1 min |
| build, unit and bench tests | 530 s | 318 s | 10 min |
| sample, proved again: sg13g2_dfrbp_2 and sg13g2_dlhq_1 at tt_1p20V_25C | 877 s | 199 s | 15 min |
| moved committed table (`tests/stale_table.sh`), killed and resumed audit (`tests/resume.sh`), merged libraries | 95 s | 20 s | with the sample |
| timed paths, Yosys, SDF (`make paths`) and findings, three kit corners | 100 s | 63 s | 3 min |
| signoff, kit corners (logic once, arcs per corner, faults) | 326 s | 284 s | 11 min |
| device sweep, playback, two device faults | not built | | 6 min |
| method at three VDDs for one flop | not built | | 3 min |
| signoff, low-voltage corners | not built | | 8 min |
| total | 1,928 s (32.1 min) | 884 s (14.7 min) | 57 min |

The sample with the stale table, the resume and the merge took 972 s, past its share of 900 s. It was 841 s on
commit e07d55a. The runs at the converged options of Q's narrow windows add 211 delay runs (5,766 against 5,555)
and about 60 s of CPU, and the rest is the spread between runs: the same stage took 911 s on commit 5e90263, which
ran 349 such runs. The tests took 252 s on commit 0422df8. Of the 530 s now, the test of Q's transition against
Q_N's load took 264 s of ctest's 377 s and the test of issue 51's point 67 s, beside the others, and the build the
rest. Of
signoff's 337 s, logic took 154 s, the arcs of the three corners 236 s and the two faults 100 s, partly at once. Each fault's build
compiles only the unity unit that its patch touches, at the flags of `make build`, and takes the rest from ccache,
which the main build filled.

The sample's 12,110 runs are 5,766 of delay and transition, 288 of input power, 36 of leakage, 21 of pin
capacitance, 4 of the probe and 5,995 of constraints, the snapshot runs (one per deck and held state) among them.
The delay runs grew from 857 with the separate runs of Q and Q_N of sg13g2_dfrbp_2 and Q's finer index, and from
1,886 with the three further Q_N loads of Q's transition (Known limits, above), and 211 of them are the runs at the
converged options of Q's narrow windows. The workers took 0.143 s of CPU a run (1,733 s in all), and the two workers are busy throughout, so only fewer or cheaper runs can shorten it. Of the 5,882 constraint runs that the gate table counts, the re-proof of the hold table took 2,061 (144
search margins, 844 gate verdict margins and 119 reference margins, each a run of every history it reached), and
the 13 kept tables the other 3,821; before the state histories the whole sample took 3,525 runs.

A full audit of sg13g2_dfrbp_2 at tt_1p20V_25C from an empty cache, with every table built afresh, gives the cost
of a whole cell. The three runs below were made on 4 workers pinned to cores 4 to 7 of this machine, while other
audits ran on cores 0 to 3. CPU is that of the whole process tree, from `/usr/bin/time`.

| Build | Runs simulated | Wall (s) | CPU (s) | Busy cores | CPU a run (s) |
|---|---|---|---|---|---|
| commit 51d75e1, before the snapshot | 11,212 | 898 | 3,561 | 3.96 (99 %) | 0.318 |
| commit 7a4e297 with `--whole-sequence` | 11,188 | 854 | 3,367 | 3.94 (99 %) | 0.301 |
| commit 7a4e297, from snapshots | 11,246 | 410 | 1,608 | 3.92 (98 %) | 0.143 |

The first two libraries are identical to the one committed before, value for value, and the third is the one now
committed. The snapshot runs (one per deck) are among the runs it counts. The workers' own count of their CPU, which
the audit now prints per stage, splits the saving by bench kind:

| Bench | CPU a run, whole sequence (s) | From snapshots (s) | Saving |
|---|---|---|---|
| constraints and pulse widths (9,807 runs) | 0.282 | 0.139 | 2.03 times |
| delay and transition (about 1,170 runs) | 0.438 | 0.144 | 3.04 times |
| input power (196 and 224 runs) | 0.281 | 0.169 | 1.66 times |
| leakage, whole sequence in both (24 runs) | 0.453 | 0.395 | |
| pin capacitance, whole sequence in both (11 runs) | 1.65 | 1.63 | |

The audit of the snapshot commit ran with `decks/leakage.sp` as it was before its abstol line, which came later in
the same commit.

The saving differs by cell, because a bench whose timed edges are long against its set-up gains little. The clock
gate's constraint runs hold CLK high for the slowest constrained ramp (2.5 ns, about 35 of its time units) and six
units more, so its set-up is a small part of each run. The re-proofs of tt_1p20V_25C above were run once from
snapshots and once with `--whole-sequence` (commit 7a4e297, on 4 workers pinned to 4 cores, from empty caches), and the
workers' CPU a run was:

| Cell | Whole sequence: all, constraints, delay, input power (s) | From snapshots: all, constraints, delay, input power (s) | Saving, all runs |
|---|---|---|---|
| sg13g2_dlhq_1 | 0.126, 0.122, 0.144, 0.183 | 0.067, 0.063, 0.079, 0.128 | 1.88 times |
| sg13g2_dfrbp_2 | 0.283, 0.274, 0.344, 0.278 | 0.143, 0.137, 0.141, 0.175 | 1.98 times |
| sg13g2_dllrq_1 | 0.097, 0.089, 0.129, 0.182 | 0.078, 0.074, 0.075, 0.137 | 1.24 times |
| sg13g2_slgcp_1 | 0.140, 0.145, 0.094, 0.102 | 0.137, 0.146, 0.059, 0.109 | 1.02 times |
| sg13g2_sdfrbpq_1 | 0.324, 0.315, 0.410, 0.349 | 0.184, 0.180, 0.108, 0.220 | 1.76 times |
| sg13g2_sdfbbp_1 | 0.361, 0.333, 0.401, 0.496 | 0.208, 0.185, 0.174, 0.346 | 1.74 times |

A re-proof's runs cost about what a full audit's do (0.143 and 0.142 s for sg13g2_dfrbp_2). Those figures are for
benches of one history. A margin now runs each history of its bench that it reaches (State histories, above), so
a table costs several times the runs it did: the three steps that brought tt_1p20V_25C to the histories, which
built 61 of its 79 constraint tables afresh, simulated 350,394 runs in 59,975 s of the workers' CPU (How the
committed libraries were made, below), where the whole corner had taken about 112,000 runs from the sequences as
written. At 95 percent of 8 cores busy that CPU is about 2.2 hours of wall time, and at 98 percent of 2 cores about
8.5 hours. No corner has been audited whole under the histories from an empty cache. The time axis is scaled, so a
near-threshold corner should cost about the same as a 1.2 V one, and none has been run.

The rebuild for the stated-slew pin capacitance (`--keep-constraints`, one cell at a time on 8 workers, from an
empty cache, while other work shared the machine, before the snapshots) took 1,224 s and 22,810 runs at
tt_1p20V_25C and 1,108 s at ss_1p08V_125C. At ff_1p32V_m40C the first cells were run at a stated slew of 30 ps
before it became 40 ps, and the second pass took every run but the capacitance from the cache, so its time is not
one number.

### Building a corner one cell at a time

A corner is built and committed one cell at a time, so that a stop loses at most the cell in hand:

    make audit CORNER=tt_0p60V_125C CELLS=sg13g2_dlhq_1,sg13g2_dfrbp_2 JOBS=8

Each cell is its own audit. Its library goes to `lib/CORNER/CELL.lib` and its gate report to
`doc/constraint_gate_CORNER_CELL.md` as soon as it is done. signoff then judges it with its corner's configuration
(`signoff run signoff/overdrive.toml --only liberty,arcs,reference` at the kit corners), and the library is committed with its
rows of `signoff/pending` (its `present` row gone, any `miss:` row added) once that passes. A corner is split
across sessions by the cells each one names, and across machines the same way: each machine runs its own cells with
its own `build/` cache and commits only their libraries, and `make libs` merges whatever `lib/CORNER` holds. An
audit that stops is started again with the same command, and the cache gives back every run that had come back.

A library that is already committed is brought up to a change of the constraint benches, such as the state
histories, without building its other tables again:

    make reaudit CORNER=ff_1p32V_m40C CELLS=sg13g2_sdfbbp_1 JOBS=8

`flow/reaudit.sh` runs three steps per cell, each an audit of its own, in `build/runs/CORNER_CELL/`, which shares
`build/cache`:

1. a check, `--keep-constraints --keep-from lib` into the run folder: the verdict pair of every kept constraint
   table at each of its index points, under every history; a table that no longer reproduces is left out and listed;
2. an audit into `lib/` of the constraint types (`--constraints`, such as `setup_rising/rise`) that hold a table
   the check left out, every table of those types searched, probed and gated afresh, the cell's other constraint
   tables kept after their verdict pairs, and the delay, power and capacitance tables made as in any audit;
3. a re-proof of the whole library (`--reprove`) into the run folder, each constraint table searched again at its
   index and gated at its gate points, with the band taken at the direct value. The types of a table it fails are
   audited again as in step 2, and those are not re-proved a second time.

The types come from the line an audit prints when it leaves parts out, which gives the `--constraints` entries of
the constraint tables among them and the count of the other parts. Other parts left out, or a failed step without
that line, stop the run (`tests/reaudit_types.sh`, and `tests/stale_table.sh` for the line itself). An audit of step 2 that leaves a table out stops it too, with the table listed. The gate
reports of steps 2 and 3 and of any second audit are joined into `doc/constraint_gate_CORNER_CELL.md`, and each
step's status, runs, runs from the cache, workers' CPU and wall time go to `build/runs/CORNER_CELL/summary.txt`. A
library that passes both its check and its re-proof is left as it was, with the report of the audit that made it.
On commit 81fbebc with this rule added, `make reaudit` of sg13g2_dlhq_1 at tt_1p20V_25C, from an empty cache on 6
workers, passed both (2,155 and 9,358 runs, 3 minutes) and changed no file. A stopped run is started again with the same command and takes every run that came back from the cache.

### How the committed libraries were made

Every committed library was first audited whole from the sequences as written (a corner then took about 112,000
runs: 112,551 at ss_1p08V_125C and 111,369 at ff_1p32V_m40C on 2026-12-21) and rebuilt for the stated-slew pin
capacitance with `--keep-constraints`. Its constraint tables were then brought to the state histories (State
histories, above) by the three steps of `make reaudit`. The first 17 libraries of the table below were made before
`flow/reaudit.sh` was written, each step a separate call of the program with the same options (the reports'
"Generated by" lines give each call), and their re-proofs ran in folders of their own,
`build/runs/reprove_CORNER_CELL`. sg13g2_sdfbbp_1 at ff_1p32V_m40C was made on 8 workers, from an empty cache:
its check first as a direct call of the program, with `--build build` (19,323 runs, 12 minutes), and then
`make reaudit`, whose check took every run from the cache.

At tt_1p20V_25C the delay, power and capacitance tables came back from the cache unchanged. At ss_1p08V_125C and
ff_1p32V_m40C, whose libraries were made before the set-up snapshots, step 2 made them from snapshots for the first
time. Against the libraries before (commit c4a154d), at the index points that both share, their delays moved by
at most 0.052 percent and their transitions by at most 0.69 percent (a fall_transition of sg13g2_dfrbp_2 at
ss_1p08V_125C), and a few refined tables took a different index point. Internal power moved too and was not
compared.

Each library's header records the command of the last audit that wrote it and the tables it kept. The table
gives, per cell, the constraint tables (pulse widths among them), those that the check left out, those that step 2
built afresh, the types that the re-proof failed, and the runs simulated, the workers' CPU and the wall time of all
steps together. At the first 17 libraries, two to four cells ran at once on 2 to 4 workers each, 8 to 14 workers on
this machine's 8 cores. The checks of sg13g2_dlhq_1, sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1 at tt_1p20V_25C took every
run from the cache of an earlier check, and a step that was stopped and started again took the runs of its first
attempt from the cache; those runs and that time are not counted.

| Corner | Cell | Tables | Left out by the check | Built afresh | Failed at the re-proof | Runs simulated | CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_dlhq_1 | 5 | 2 | 2 | none | 2,864 | 171 | 1.4 |
| tt_1p20V_25C | sg13g2_dfrbp_2 | 9 | 4 | 4 | none | 25,368 | 5,750 | 28.5 |
| tt_1p20V_25C | sg13g2_dllrq_1 | 8 | 6 | 7 | none | 32,976 | 2,527 | 13.0 |
| tt_1p20V_25C | sg13g2_slgcp_1 | 10 | 8 | 8 | none | 39,403 | 5,669 | 31.6 |
| tt_1p20V_25C | sg13g2_sdfrbpq_1 | 21 | 10 | 18 | min_pulse_width/fall | 110,542 | 18,894 | 93.6 |
| tt_1p20V_25C | sg13g2_sdfbbp_1 | 26 | 17 | 22 | min_pulse_width/fall | 139,241 | 26,964 | 138.7 |
| ss_1p08V_125C | sg13g2_dlhq_1 | 5 | 2 | 2 | none | 14,710 | 1,093 | 7.2 |
| ss_1p08V_125C | sg13g2_dfrbp_2 | 9 | 4 | 4 | none | 21,375 | 2,846 | 20.9 |
| ss_1p08V_125C | sg13g2_dllrq_1 | 8 | 6 | 7 | none | 33,153 | 2,258 | 18.6 |
| ss_1p08V_125C | sg13g2_slgcp_1 | 10 | 8 | 8 | min_pulse_width/fall | 50,384 | 5,971 | 45.9 |
| ss_1p08V_125C | sg13g2_sdfrbpq_1 | 21 | 11 | 20 | none | 50,694 | 7,966 | 85.7 |
| ss_1p08V_125C | sg13g2_sdfbbp_1 | 26 | 17 | 22 | none | 153,116 | 27,894 | 211.0 |
| ff_1p32V_m40C | sg13g2_dlhq_1 | 5 | 2 | 2 | none | 13,805 | 907 | 7.3 |
| ff_1p32V_m40C | sg13g2_dfrbp_2 | 9 | 1 | 1 | recovery_rising/rise, setup_rising/fall, setup_rising/rise | 24,462 | 3,195 | 24.0 |
| ff_1p32V_m40C | sg13g2_dllrq_1 | 8 | 5 | 5 | min_pulse_width/fall | 32,474 | 2,402 | 20.9 |
| ff_1p32V_m40C | sg13g2_slgcp_1 | 10 | 7 | 8 | none | 40,643 | 6,665 | 60.9 |
| ff_1p32V_m40C | sg13g2_sdfrbpq_1 | 21 | 8 | 14 | min_pulse_width/fall, setup_rising/fall | 103,425 | 18,862 | 107.2 |
| ff_1p32V_m40C | sg13g2_sdfbbp_1 | 26 | 17 | 22 | min_pulse_width/fall, min_pulse_width/rise | 195,095 | 54,020 | 117.8 |

The re-proof also failed tables that step 2 had just built, such as the four setup_rising fall_constraint tables
of sg13g2_sdfrbpq_1 at ff_1p32V_m40C, by 0.53 to 1.21 ps at one to four grid points each. A search started from
the committed value there ends elsewhere, so the verdicts of the cell are not monotonic in the margin at those
points, and the search's claim to reproduce its value from any start does not hold there. Tables that passed the
check's verdict pairs fail it the same way: the CLK pulse widths of sg13g2_sdfbbp_1 at ff_1p32V_m40C, by 5.17 ps at
2507 ps slew (high, against a resolution of 4.35 ps) and 1.11 ps at 18.6 ps (low).

The delay, transition, internal-power, capacitance and leakage tables of sg13g2_dfrbp_2 were then made again at
every kit corner for the fixed Q_N load (Known limits, above), with `--keep-constraints` on 8 workers, in one to
two and a half minutes a pass. Every constraint table was kept after its verdict pairs, so the table above still
describes them, and so does each corner's gate report. The passes of commits 36ee7c6 and 1e457cb simulated 11,331
runs at tt_1p20V_25C, 9,081 at ss_1p08V_125C and 10,901 at ff_1p32V_m40C, and took the rest from the cache.
Q's transition from four Q_N loads (Known limits, above) was made the same way for commit b27e238, from an empty
cache: 15,400, 11,807 and 14,988 runs in 5 to 6 minutes a corner, and only Q's transition tables moved. With its
narrow windows from converged runs it was made again for commit c3cc20b on 6 workers from an empty cache: 13,248
runs at ss_1p08V_125C, 16,389 at tt_1p20V_25C and 15,056 at ff_1p32V_m40C, in 6 to 8 minutes a corner. Only Q's
rise transition of CLK to Q and fall transition of RESET_B to Q moved, at the points whose window was narrower than
1.5 ps, and no index moved.

Every library passed `signoff run signoff/overdrive.toml --only liberty,arcs,reference` before it was committed.

## Files

| Folder | Contains |
|---|---|
| `src/` | the program: `spice/` (session, workers, cache), `measure/`, `liberty/`, `characterise/`, `paths/` (netlist and SDF readers, bench, timed-path gate), `report/` (findings and histograms) |
| `cells/`, `decks/`, `grids/` | cell descriptions, deck templates, corners and limits |
| `yosys/`, `sta/` | the Yosys mapping script and the OpenSTA scripts of `make paths` |
| `gnuplot/` | the histogram script of `make findings` |
| `lib/CORNER/` | committed per-cell libraries, generated by the audits that each header records (How the committed libraries were made, above) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted bugs |
| `doc/` | the design review table, the constraint gate report of each committed library (`constraint_gate_CORNER_CELL.md`), the timed-path report per corner, and the findings with their histograms |
| `ci/` | the CI sample, the list of committed fragments and the package installer |
| `flow/` | `reaudit.sh`, the three steps of `make reaudit` |
| `bench/` | the throughput benchmark and the replay of search starts, neither run by CI |
