# CI budget

## 1 First green run

The first green run of `.ci/run` was made on 2026-12-24 at commit 1f32c56,
on a fresh clone with a copy of shared/ beside it, an empty HOME and an
8-core machine. It ended SIGNOFF OPEN in 6 min 54 s. The wall time of each
step, read from the time stamps that `.ci/run` and `make test` print, is
given below against the plan's budget.

| Step | Wall time | Plan budget |
|---|---|---|
| apt packages | 5 s | 8 min (installs) |
| crates (cargo fetch) | 1 s | |
| klayout-pex venv | 37 s | |
| unit tests (cargo test, converter cases) | 27 s | 6 min |
| views (release build, PCells, netlist, GDS) | 3 s | 5 min |
| fallback extraction and signoff's pex check | 6 s | |
| klayout-pex extraction | 200 s | |
| `signoff run` (drc, lvs, pex, nine corners, 20 mismatch samples, two faults) | 135 s | 33 min |
| Total | 414 s | 60 min |

Inside the sign-off, drc took 23 s, the spec rows 104 s and the two faults
26 s. klayout-pex runs mostly on one core, so its time is about the same on
a two-core machine.

Note that this run, and the one of section 2, were made on the machine that
had written the converter tests, where a folder under /tmp that those tests
wrote into was left over. A fresh machine lacks that folder, so `make test`
failed there in the unit tests. Section 3 gives the first runs after the
repair.

## 2 Two cores

The same script was run at commit efdfe68 on a fresh clone pinned to two
cores with taskset, as a later session's machine may have only two. It ended
SIGNOFF OPEN in 10 min 26 s.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 42 s |
| unit tests | 86 s |
| views | 3 s |
| fallback extraction and signoff's pex check | 6 s |
| klayout-pex extraction | 188 s |
| `signoff run` (drc 19 s, spec rows 244 s, faults 56 s) | 301 s |
| Total | 626 s |

klayout-pex time grows with the number of cuts and the area of wide metal,
because it spreads every capacitance over the nodes of the wiring's
resistor network. An earlier layout with about 48,000 cuts (Vmim at the
minimum pitch, full Via3 arrays at every crossing) had not finished after
20 minutes. Vmim now uses the kit's own pitch and every strap lands on its
track through a 2 um band of Via3.

## 3 Fresh clone and empty TMPDIR

Since the repair, every test writes into a new folder in TMPDIR or under
build/, and `make test` runs the unit tests in a new, empty TMPDIR. Two runs
of `.ci/run` were made on 2026-12-24 at commit 1a4fa6a, each on a fresh clone
with shared/ beside it, an empty HOME, TMPDIR set to a new empty
folder and nothing else in the environment but PATH, PDK_ROOT and CI. The
first used all eight cores and the second was pinned to two with taskset.
Both ended SIGNOFF OPEN with the items of signoff/pending, and both left
TMPDIR empty.

The wall time of each step, read from the time stamps of the two logs, is
given below.

| Step | Eight cores | Two cores |
|---|---|---|
| apt packages and crates | 5 s | 4 s |
| klayout-pex venv | 26 s | 22 s |
| unit tests | 16 s | 63 s |
| views | 3 s | 2 s |
| fallback extraction and signoff's pex check | 4 s | 5 s |
| klayout-pex extraction | 92 s | 100 s |
| `signoff run` | 71 s (drc 7 s, spec rows 55 s, faults 15 s) | 252 s (drc 14 s, spec rows 216 s, faults 36 s) |
| Total | 217 s | 448 s |


## 4 Device tables and comparison

`make test` now writes the device tables into build/tables with
`letloop characterize` and runs `letloop compare` with `--corners` ahead of
the extractions, and signoff's rebuilt check compares the tables with the
committed ones. Two runs of `.ci/run` were made on 2026-12-24 at commit
7ee241d under the conditions of section 3, one on eight cores and one pinned
to two. Both ended SIGNOFF OPEN and left TMPDIR empty.

| Step | Eight cores | Two cores |
|---|---|---|
| apt packages, crates and venv | 29 s | 25 s |
| unit tests | 22 s | 69 s |
| views | 2 s | 2 s |
| tables and comparison | 8 s | 11 s |
| fallback extraction and signoff's pex check | 4 s | 3 s |
| klayout-pex extraction | 97 s | 93 s |
| `signoff run` | 70 s (drc 7 s, spec rows 50 s, faults 20 s) | 262 s (drc 12 s, spec rows 214 s, faults 48 s) |
| Total | 232 s | 466 s |

## 5 Noise, two-tone, compression and start-up benches

The four benches of this step run at the nine corners on the extracted
netlist, and the start-up bench at both block values, 18 runs. They are
affordable because the extraction is now reduced with TICER (README section
5). On the full network one two-tone run took 788 s. Two runs of `.ci/run`
were made on 2026-12-24 at commit b7b01ba under the conditions of section 3,
one pinned to two cores and one to the other six cores of the machine, side
by side. Both ended SIGNOFF OPEN, with make test exiting 0, and left TMPDIR
empty.

| Step | Six cores | Two cores |
|---|---|---|
| apt packages, crates and venv | 42 s | 38 s |
| unit tests | 35 s | 91 s |
| views | 2 s | 3 s |
| tables and comparison | 10 s | 15 s |
| fallback extraction and signoff's pex check | 6 s | 5 s |
| klayout-pex extraction | 122 s | 113 s |
| `signoff run` | 286 s (drc 8 s, spec rows 258 s, faults 28 s) | 704 s (drc 13 s, spec rows 652 s, faults 50 s) |
| Total | 503 s | 969 s |

The time of one run of each bench, from its deck's start to the end of its
post, is given below for the two-core run. Each ngspice run uses one
thread, so these are close to core seconds.

| Bench | Runs | Median | Longest | Sum | Plan budget for one run |
|---|---|---|---|---|---|
| dc | 9 | 1.1 s | 8.8 s | 24 s | 2 s |
| sp | 29 | 0.5 s | 1.0 s | 16 s | 5 s |
| noise | 9 | 0.4 s | 0.7 s | 4 s | 5 s |
| twotone | 9 | 43 s | 53 s | 382 s | 60 s |
| p1db | 9 | 81 s | 100 s | 731 s | 90 s |
| startup | 18 | 8.2 s | 11.2 s | 143 s | 30 s |

The sign-off stays well inside its 33 minutes on two cores, so no bench was
shortened. The p1db bench is the longest, because it limits its steps to
2.5 ps so that the linear interpolation of its samples costs less than
0.001 dB of the tone.

## 6 Servo, clamp and the longer start-up run

With the servo and clamp in place (commit cf06c54), `.ci/run` on a fresh
clone with an empty HOME and TMPDIR on the 8-core machine took 11 min 38 s
and ended SIGNOFF FAIL, because rows s22 and s11_mc miss and are not
pending. The split is given below.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 22 s |
| unit tests | 22 s |
| views, device tables and comparison | 8 s |
| fallback extraction and signoff's pex check | 7 s |
| klayout-pex extraction | 150 s |
| `signoff run` (spec rows 467 s, faults 21 s) | 489 s |
| Total | 698 s |

The start-up bench now runs 400 us plus 3000 block time constants at a
relative tolerance of 1e-5, at three block values, so it holds most of the
spec rows' time. The run was not repeated on two cores, so the two-core
time is not known.

## 7 Output node redrawn

With OUT's layout redrawn (commit d5a4df5), `.ci/run` on a fresh clone
with an empty HOME and TMPDIR on the 8-core machine took 13 min 47 s and
ended SIGNOFF OPEN, with every missed row pending. The split is given
below.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 25 s |
| unit tests | 26 s |
| views, device tables and comparison | 10 s |
| fallback extraction and signoff's pex check | 9 s |
| klayout-pex extraction | 183 s |
| `signoff run` (spec rows 550 s, faults 24 s) | 574 s |
| Total | 827 s |

The extraction took 33 s longer than in section 6. The block is 147 um
wider and 12 um lower than there, because Rfs and Rfr are drawn in halves
and the sense leg has one more device. Which of these costs the extraction
time was not measured.

## 8 Wiring check

With the wiring check after the extraction (commit 5560cda), `.ci/run` on a
fresh clone with an empty HOME and TMPDIR on the 8-core machine took
15 min 50 s and ended SIGNOFF OPEN, with every missed row pending. The
split is given below.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 26 s |
| unit tests | 29 s |
| views, device tables and comparison | 12 s |
| fallback extraction and signoff's pex check | 9 s |
| klayout-pex extraction | 194 s |
| `letloop wiring --check` | under 1 s |
| `signoff run` (spec rows 650 s, faults 32 s) | 683 s |
| Total | 950 s |

The wiring check itself is one ngspice operating point on the copied
resistors of fourteen branches. The sign-off took 109 s longer than in
section 7 on the same layout and netlist, so the difference lies in the
machine's load during the run, which was not measured.

## 9 Nine-corner comparison on both netlists

With the comparison after the klayout-pex extraction, on the schematic and
on the extracted netlist at nine corners (commit e899cf0), `.ci/run` was run
on 2026-12-25 on a fresh clone with an empty HOME and a new empty TMPDIR,
pinned to two cores with `taskset -c 0,1`. It took 50 min 3 s from the
first to the last STAMP line, make test exited 0, the run ended SIGNOFF
OPEN with every missed row pending, the three faults passed, and TMPDIR was
left empty. The split is given below.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 27 s |
| unit tests | 83 s |
| views | 3 s |
| device tables | 26 s |
| fallback extraction and signoff's pex check | 12 s |
| klayout-pex extraction | 225 s |
| comparison (`make compare`, two jobs) | 29 s |
| `letloop wiring --check` | under 1 s |
| `signoff run` (drc 16 s, spec rows 2519 s, faults 78 s) | 2598 s |
| Total | 3003 s |

The spec rows took 3.9 times as long as on eight cores in section 8
(650 s), and they are 84 percent of the run. The run ends 10 minutes
inside the hour on two cores, so a bench added to the sign-off
configuration has to be timed on two cores before it goes in. The
comparison tables that this run printed are the same, figure for figure,
as those of the analysis document, sections 2 and 4.

## 10 Loop-gain bench in the comparison

With the loop-gain bench in the comparison (commit b294633), `.ci/run` was
run on 2026-12-25 on a fresh clone with an empty HOME and a new empty
TMPDIR, pinned to two cores with `taskset -c 0,1`. It took 53 min 40 s from
the first to the last STAMP line, make test exited 0, the run ended SIGNOFF
OPEN with every missed row pending, the three faults passed, and TMPDIR was
left empty. The split is given below.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 31 s |
| unit tests | 103 s |
| views | 4 s |
| device tables | 31 s |
| fallback extraction and signoff's pex check | 12 s |
| klayout-pex extraction | 271 s |
| comparison (`make compare`, two jobs, with the loop-gain deck) | 54 s |
| `letloop wiring --check` | under 1 s |
| `signoff run` (spec rows 2644 s, faults 69 s) | 2714 s |
| Total | 3220 s |

The loop-gain deck adds 18 ngspice runs to the comparison, one for each
corner and netlist, each with three copies of the block and two `ac`
sweeps; the comparison took 25 s longer than in section 9. The deck uses
ngspice's KLU solver: one run of the deck on the extracted netlist at
hbt_wcs_res_bcs_125, on one otherwise idle core, took 31.6 s with the
default sparse solver and 7.3 s with KLU, with the same figures to six
digits. The spec rows took 125 s longer than in section 9
with the same benches, which is the spread between two runs. The run ends
6 minutes inside the hour, so the benches must come back inside their
budgets (issue 23) before another one joins the sign-off.

## 11 RF floorplan

With the RF floorplan and KLU in the decks (commit 5d2376e), `.ci/run` was
run on 2026-12-25 on a fresh clone with an empty HOME and a new empty
TMPDIR, pinned to two cores with `taskset -c 0,1`. The other six cores of
the machine ran single-thread ngspice runs of the bench-time study of the
next section for most of that time. It took 62 min 2 s from the first to
the last STAMP line, two minutes over the hour that CI is allowed. make
test exited 0, the run ended SIGNOFF OPEN with every missed row pending,
the five faults passed, and TMPDIR was left empty.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 30 s |
| unit tests | 96 s |
| views | 3 s |
| tables | 24 s |
| fallback extraction and signoff's pex check | 6 s |
| klayout-pex extraction | 194 s |
| comparison (`make compare`, two jobs) | 164 s |
| `letloop wiring --check` | under 1 s |
| `signoff run` (spec rows 3130 s, faults 75 s) | 3205 s |
| Total | 3722 s |

The time of each bench below is summed over its run folders, from the
first file written to the last, so it is close to core seconds.

| Bench | Runs | Median | Longest | Sum |
|---|---|---|---|---|
| dc | 29 | 2.0 s | 4.1 s | 63 s |
| sp | 29 | 2.6 s | 16.5 s | 104 s |
| noise | 9 | 8.0 s | 12.6 s | 73 s |
| twotone | 9 | 116 s | 136 s | 1055 s |
| p1db | 9 | 216 s | 244 s | 1957 s |
| startup | 27 | 24 s | 33 s | 670 s |
| servo_margin | 9 | 213 s | 535 s | 2316 s |

The floorplan's extracted netlist has 1464 nodes against 1008, and each
step of a transient and each point of a sweep costs more on it. The
servo_margin bench, whose nine runs summed 481 s in the signoff run of the
channel layout (commit 92413b5), now takes 2316 s, and the comparison 164 s against 54 s. The
p1db, twotone and servo_margin benches together take six sevenths of the
spec rows. The run is over the hour; issue 23 shortens those three
benches (section 12).
