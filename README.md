# overdrive-audit

overdrive-audit characterises sequential cells of the IHP SG13G2 kit from the kit's own transistor netlists and
writes Liberty that OpenSTA reads and Yosys maps. It drives ngspice through libngspice's shared API, one
simulator session per worker process, and every number in the written libraries comes from our own ngspice runs.
The kit's shipped Liberty is read for its header (units, thresholds, slew derate and index templates) and is
compared against, never copied.

The first path is built: sg13g2_dfrbp_2 and sg13g2_dlhq_1 at tt_1p20V_25C, with delay and transition tables and
pin capacitance. What is not built yet stands in `signoff/pending`.

## Set-up

On a fresh Debian 13 machine with ngspice's shared library (libngspice, with `ngspice/sharedspice.h`), the
ihp-sg13g2 kit under `$PDK_ROOT` and the `signoff` command, two commands cover everything. Both install any
missing Debian package first (through sudo when not run as root).

| Command | What it does |
|---|---|
| `make audit` | builds, characterises the default sample (`ci/sample.toml`: both cells at tt_1p20V_25C) into `lib/tt_1p20V_25C/CELL.lib`, and merges each corner into `build/lib/overdrive_CORNER.lib` |
| `make test` | builds and runs the unit tests (GoogleTest) and the bad-input test through ctest |

`.ci/run` calls `make test`, rebuilds the sample into `build/lib/` with `make sample`, and runs
`signoff run signoff/overdrive.toml` whole.

Other cells and corners run through the program itself:

    build/cmake/overdrive-audit audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --out lib --jobs 8

A bad input (an unknown kit such as nokit, an unknown cell or corner, a garbled cell description, a missing
kit file) ends with an error that names it, exit status 2, and nothing written.

## Sign-off

The project needs the machine's `signoff` command; it is the project's sign-off, and we write no check of our
own for anything it checks. It is configured in `signoff/overdrive.toml`, which includes the locked
`signoff/overdrive.limits.toml` (corners, cells and bars). Only a run whose last line reads `SIGNOFF PASS` is
signed off. While parts are missing the verdict is `SIGNOFF OPEN`, and every open part is a row of
`signoff/pending`, which CI prints.

## How a cell is characterised

Each cell has a description in `cells/` that names its pins, its Liberty state group, its arcs with
`timing_type`, `timing_sense` and `when`, and for every timed output edge a sequence of input changes. A
sequence starts the cell in a known state through its reset or an earlier clock or data edge, never from the
power-up state, and ends with the timed edge. Before the timed edge is measured, the bench checks that each
output sat at the opposite rail, and afterwards that it settled within 10 percent of the new rail.

Decks are ngspice templates in `decks/` (`arc_delay.sp`, `pin_cap.sp`). Models come from `cornerMOSlv.lib` at
the corner's section, and the temperature is a `.temp` line of the deck, so every section and temperature is
its own deck load. Within a deck, points (slew, load) are run by `alterparam` and `reset`.

| Quantity | Measurement |
|---|---|
| Time axis | A probe run of the cell's first arc gives the reference delay (the time unit) and the delay per unit load. Edge spacing, settling time and the maximum time step are multiples of them, so the number of time points does not depend on the corner. |
| Input edge | A straight ramp whose 20 to 80 percent time is the slew index times `slew_derate_from_library` (the kit's thresholds), centred on the library's input threshold. |
| Delay | Input threshold crossing of the timed pin to the output's last crossing of the output threshold in its expected direction. |
| Transition | Time between the output's slew thresholds, divided by the derate. |
| Side states | Where an arc has several sequences for one output edge, the slowest at the middle of the grid is used for the whole table. |
| Index | The kit's 7 x 7 index, plus points where a direct run at a cell centre misses bilinear interpolation by more than 2.5 percent or 1 ps (4 rounds at most). A table that still misses is left out and listed. |
| Pin capacitance | A constant current into the pin, C = I t / V, with t the time between the slew thresholds and V that voltage step. The current is sized so that 3 fF takes 10 time units, slow enough that the result no longer moves with the speed. Rise and fall come from a charging and a discharging current. |

Every output is loaded with the same capacitance during a delay run, as signoff loads them. Times are held in
seconds inside the program and converted to the library's `time_unit` only when Liberty is written.

## Simulator, workers and cache

`--jobs` workers (default: the number of cores) are forked at start. Each owns one libngspice session, runs in
its own folder `build/run/wNN/` beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` and one ngspice
thread, and keeps the last deck it loaded in `deck.sp`. Jobs go out as one JSON line and come back as one, and
results are merged in job order.

A run fails, and no value stands in for it, when ngspice prints an error or a time step too small, asks to exit,
ends short of its stop time, or passes the accepted time point limit of `grids/limits.toml`. The cache
(`build/cache/`) holds raw observations only (threshold crossings, extremes, final values and supply charge);
every delay, slew and capacitance is computed afresh from them. Its key is a SHA-256 of the deck text, the point's
parameters and observation request, every file reached through `.lib` and `.include`, the OSDI binaries that
`.spiceinit` loads, `.spiceinit` itself and the ngspice version.

## Files

| Folder | Contains |
|---|---|
| `src/` | the program: `spice/` (session, workers, cache), `measure/`, `liberty/`, `characterise/` |
| `cells/`, `decks/`, `grids/` | cell descriptions, deck templates, corners and limits |
| `lib/CORNER/` | committed per-cell libraries, generated by `make audit` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted bugs |
| `doc/` | the design review table |
