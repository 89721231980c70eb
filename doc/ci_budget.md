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

## 12 Bench time

The p1db, twotone and servo_margin benches took six sevenths of the spec
rows in the run of section 11. This section gives where their time goes,
what was cut, what the cut changed, and the two-core run after it. Every
figure below is on the klayout-pex netlist of the RF floorplan.

### 12.1 Where the time goes

One run of each bench at tt_27 on one otherwise idle core, timed with
`/usr/bin/time` on ngspice and counted with ngspice's `rusage` (2026-12-25).
The machine is a virtual one whose speed varied by up to a fifth between
runs of the same deck, so each wall time is given as measured.

| | p1db before | p1db after | twotone before | twotone after |
|---|---|---|---|---|
| simulated time | 120 ns | 66 ns | 240 ns | 225 ns |
| step limit (the largest step) | 2.5 ps | 5 ps | 10 ps | 15 ps |
| steps | 48,009 | 13,207 | 24,014 | 15,009 |
| Newton iterations | 132,539 | 39,440 | 66,453 | 42,086 |
| wall time, all capacitors | 182 s | 55 to 68 s | 106 to 112 s | 62 s |
| wall time, small capacitors to ground | | 34 to 37 s | | 35 to 40 s |
| plan budget | 90 s | 90 s | 60 s | 60 s |

Every run takes its steps at the step limit, so the step count is the
simulated time over the limit, and each step costs about three Newton
iterations. On the netlist with every capacitor each iteration took about
1.4 ms, 0.8 ms of it factoring the matrix of 1,799 equations and 63,766
nonzero entries.

What sets each:

- p1db. The tone is 2 GHz (a 500 ps period). Each level is held 6 ns, 12
  periods, and the last 4 ns, 8 periods, are measured. The sweep ran from
  -20 to -1 dBm in 1 dB steps, 20 levels, while the gain compresses by
  1 dB at -10 to -8 dBm at the nine corners, so the last seven levels were
  never read. The 2.5 ps limit held the linear interpolation of linearize
  below the 0.01 dB that the post allows on each source step. The servo
  crosses over at 9 to 48 kHz (row servo_crossover), so it does not respond
  within the sweep. Slower nodes of the block do: over the 78 ns up to
  compression at hbt_wcs_res_wcs_125, the servo node ka falls by 14 mV and
  Q1's collector by 19 mV. So the Vce figures depend on how long the sweep
  dwells before compression.
- twotone. The tones at 1.99 and 2.01 GHz lie on a 10 MHz grid, so each
  window is one 100 ns period. There are two windows, one for OIP3 at
  -30 dBm a tone and one 10 dB higher for the IM3 slope, and each had
  20 ns to settle. At the 10 ps limit the deck's behavioural cubic
  read 0.045 dB above its hand-calculated OIP3.
- servo_margin. There are 21 block values, each an `ac` sweep of 321
  points with its operating point. At tt_27 the run took 196 s. Three
  quarters of that went to `alterparam` with `reset`, which parses the
  whole netlist again for every block (three blocks took 35.6 s with reset
  and 8.5 s with `alter`).

### 12.2 What was cut

- p1db: the first hold stays at -20 dBm and gives the small-signal gain.
  The ramp then starts at -15 dBm and ends at -6 dBm, two steps past the
  latest compression at the nine corners: 11 holds in place of 20. The
  hold stays 6 ns. Halving it to 3 ns (with a 2 ns window) moved Qka's
  Vce by 6.5 mV and Q1's by 4.8 mV at hbt_wcs_res_wcs_125, past the 5 mV
  allowed, because of the dwell above. The step limit is 5 ps, half the
  output grid. At it every 1 dB source step read 1 dB to 0.000001 dB at the
  three corners below, and the figures agreed with a 2.5 ps run of the same
  schedule within 0.002 dB and 0.4 mV. The post takes a 5 dB jump from the
  first hold to the ramp and fails when the ramp's first level is already
  compressed by 1 dB.
- twotone: the windows stay, and the second window settles for 5 ns in
  place of 20 ns. It serves only the IM3 slope, which moved by at most
  0.04. The step limit is 15 ps. At 20 ps the deck's behavioural cubic
  read 0.20 dB above its hand value, at the edge of its test, against
  0.12 dB at 15 ps and 0.05 dB at 10 ps. The first window keeps its 20 ns
  start: starting it at 10 ns moved OIP3 by 0.17 dB at hbt_wcs_res_wcs_125.
- servo_margin: each block value is set with `alter` on both blocks, with
  no `reset`. A deck test runs the sweep on a toy loop whose crossover
  scales with the block and checks each crossover against its hand value.
  It fails when the blocks are not set.
- The extraction: each wiring capacitor below 10 aF moves to VSS at both
  its ends (README section 5). That takes the matrix to 43,211 nonzero
  entries and makes each step about two fifths cheaper. No bench was cut
  further after this.
- The start-up deck computes its operating point at ngspice's default
  tolerance and runs only the transient at 1e-5. With the capacitors moved
  to ground, the operating point at 1e-5 failed gmin and source stepping
  at hbt_bcs_res_bcs_125 with 100 pF and 63.1 nF blocks. At the default
  tolerance it converges at every corner (section 12.3 gives how the
  start-up figures moved).

### 12.3 What the cut changed

The figures of the shortened benches, on the netlist with the small
capacitors at ground (`signoff run --only spec`, 2026-12-25), against those
of the two-core run of section 11 (present benches, every capacitor).

| Corner | P1dB dBm, before | after | Vce max V, before | after | Vce1 max V, before | after | Vce2 max V, before | after | OIP3 dBm, before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 5.058 | 5.055 | 1.2900 | 1.2901 | 0.7809 | 0.7815 | 1.2888 | 1.2888 | 17.830 | 17.778 |
| hbt_wcs_res_wcs_125 | 4.620 | 4.619 | 1.2724 | 1.2715 | 1.0321 | 1.0329 | 1.2642 | 1.2642 | 16.474 | 16.459 |
| hbt_bcs_res_wcs_m40 | 5.088 | 5.081 | 1.2941 | 1.2930 | 0.6450 | 0.6454 | 1.2677 | 1.2677 | 17.538 | 17.524 |
| hbt_wcs_res_wcs_m40 | 4.899 | 4.895 | 1.3098 | 1.3098 | 0.6017 | 0.6024 | 1.2751 | 1.2751 | 17.622 | 17.577 |
| hbt_wcs_res_bcs_m40 | 5.328 | 5.326 | 1.3548 | 1.3548 | 0.5817 | 0.5824 | 1.3359 | 1.3359 | 19.311 | 19.291 |
| hbt_wcs_res_bcs_125 | 4.939 | 4.940 | 1.3086 | 1.3086 | 0.9812 | 0.9818 | 1.3064 | 1.3065 | 18.045 | 17.936 |
| hbt_bcs_res_bcs_m40 | 5.543 | 5.539 | 1.3279 | 1.3280 | 0.6296 | 0.6300 | 1.3269 | 1.3269 | 19.255 | 19.233 |
| hbt_bcs_res_bcs_125 | 5.148 | 5.147 | 1.3040 | 1.3041 | 1.0797 | 1.0803 | 1.3022 | 1.3022 | 18.113 | 18.048 |
| hbt_bcs_res_wcs_125 | 4.832 | 4.829 | 1.2805 | 1.2794 | 1.1125 | 1.1129 | 1.2450 | 1.2451 | 16.616 | 16.586 |

At the three corners of the comparison (the first three rows) P1dB moved by
at most 0.007 dB, every Vce by at most 1.1 mV, and OIP3 by at most 0.052 dB,
inside the 0.1 dB and 5 mV allowed. At the other six corners P1dB and Vce
stay as close, and OIP3 falls by 0.02 to 0.07 dB, but by 0.109 dB at
hbt_wcs_res_bcs_125. That figure is not settled to 0.1 dB in either bench.
At tt_27 (every capacitor, 15 ps steps, one run of 220 ns at -30 dBm),
100 ns windows that start 5 to 120 ns after the tones read 17.65 to
17.86 dBm. With the window at 20 ns, step limits of 5, 10, 15 and 20 ps
read 17.93, 17.83, 17.78 and 17.75 dBm. The miss stands in signoff/pending
as `letloop:twotone:window`. The comparison is this run. The present
bench's post cannot read the shortened bench's data, and the reverse
holds too, so it is not a test. The known-answer tests of both decks
(hard clipper and cubic) run in `make unit`.

The other rows that run on the same netlists moved as follows over the
nine corners: S22 by at most 0.05 dB, S11 0.02 dB, S21 0.0001 dB,
bandwidth 0.04 GHz, mu 0.004, noise figure 0.0002 dB, the servo's phase
margin 0.0004 degrees, Vce at start-up 1.3 mV and the ring ratio 0.018.

### 12.4 Two-core run

`.ci/run` on a fresh clone of commit 1cf556d, with an empty HOME and a new
empty TMPDIR, pinned to two cores with `taskset -c 0,1`, ran alone on the
machine on 2026-12-25. It took 18 min 23 s from the first to the last
STAMP line. make test exited 0, the run ended SIGNOFF OPEN with every missed
row pending, the five faults passed, and TMPDIR was left empty.

| Step | Wall time |
|---|---|
| apt packages, crates and venv | 21 s |
| unit tests | 88 s |
| views | 3 s |
| tables | 22 s |
| fallback extraction and signoff's pex check | 7 s |
| klayout-pex extraction | 201 s |
| comparison (`make compare`, two jobs) | 71 s |
| `letloop wiring --check` | 1 s |
| `signoff run` (spec rows 627 s, faults 62 s) | 689 s |
| Total | 1103 s |

| Bench | Runs | Median | Longest | Sum |
|---|---|---|---|---|
| dc | 29 | 1.0 s | 4.3 s | 39 s |
| sp | 29 | 2.3 s | 3.5 s | 63 s |
| noise | 9 | 2.3 s | 3.0 s | 22 s |
| twotone | 9 | 34 s | 41 s | 311 s |
| p1db | 9 | 31 s | 33 s | 278 s |
| startup | 27 | 12 s | 14 s | 309 s |
| servo_margin | 9 | 26 s | 39 s | 224 s |

Each bench time is summed over its run folders as in section 11. The spec
rows took 627 s against 3130 s in section 11, and the whole run 18 minutes
against 62. That run shared the machine with six single-thread runs, and
this one did not, so part of the difference is the machine. The longest
run of every bench lies inside its plan budget but that of dc, whose
longest run took 4.3 s against 2 s (its median is 1.0 s). That bench was
not studied here.
