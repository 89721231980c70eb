# letloop

letloop sizes resistive-feedback wideband amplifiers and writes every view of
the result from one typed description. Its first block is a Darlington gain
block in IHP SG13G2, built from npn13G2 HBTs, rppd and rsil resistors and
cap_cmim capacitors on a 3.3 V supply. The description in
`design/darlington.toml` gives the schematic netlist and the GDS. The locked
specification is `signoff/darlington.limits.toml`.

## 1 The gain block

The block is a Darlington pair (Q1 driving three Q2 devices) with shunt
feedback Rf from OUT to the IN pin and series feedback Re2 in Q2's emitter.
Cin isolates Q1's base from the IN pin, Rc1 and Cc1 hold Q1's collector, and
Rbias feeds OUT from VCC. Every value is hand-sized and pinned in the
description, because the sizing step is not built yet.

The block is drawn as an RF core, with the signal running from the IN pin
on its left edge to the OUT pin on its right edge, and the servo in a row to
its right ("Floorplan of the gain block"). The ports are given below. IN and
VCC are pinned on TopMetal1, OUT and VSS on Metal3, in the core.

| Port | Direction | DC level |
|---|---|---|
| IN | input | OUT's level through Rf, external DC block |
| OUT | output | 0.85 V, held by the servo (within 20.8 mV at the nine corners on the klayout-pex netlist, dc bench of the signoff run of 2026-12-24) |
| VCC | supply | 3.3 V |
| VSS | ground | 0 V |

The figures hold with VSS tied to the ground of both ports at the pin.
Inductance between the VSS pin and that ground is not covered and lowers mu
(Design review of the Darlington gain block, finding 6.1).

The inner nets at every HBT terminal carry text labels, so that benches can
probe them on the extracted netlist (`letloop probes design/darlington.toml`
lists them).

Q1's base is fed through Rb by a servo that holds OUT at 0.85 V, and a
start-up clamp holds OUT near 1.1 to 1.3 V while Q2 is still off at
power-up. Both are drawn from npn13G2, rhigh, rppd and cap_cmim devices of
the description, and "Bias servo and start-up clamp" gives their design, the saturation limit
of row vce_min and the own rows that hold them.

## 2 Commands

Two commands are used, both from the repository root.

| Command | What it does |
|---|---|
| `make` | builds the schematic netlist (build/netlist/darlington.spice) and the GDS (build/gds/darlington.gds) from the description |
| `make test` | runs the unit tests in a new, empty TMPDIR, the device tables and the comparison of section 4, the forced fallback extraction with signoff's pex check, the extraction, the wiring check of section 4 and the whole sign-off, `signoff run signoff/darlington.toml` |

CI runs `.ci/run`, which installs what it uses, calls `make test` and prints
`signoff/pending`.

## 3 Sign-off

Sign-off is the machine's `signoff` command, configured in
`signoff/darlington.toml`. The project needs it and re-implements none of its
checks (drc, lvs, pex, spec, rebuilt, faults). Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which lists each unmet row with its figure
and every part of the plan that is not built yet.

The benches in tb/ are plain ngspice decks, and `letloop measure BENCH`
turns what each deck writes into the figures of the table below. Every
bench runs at the nine corners on the extracted netlist, and the start-up
bench at the external block values of its rows.

| Bench | Figures | Method |
|---|---|---|
| dc | icc_ma, hbt_vce_max_v, hbt_vce_min_v, out_v, out_error_mv, vceil_v | operating point; Rbias and Rf for vceil from replicas of their kit models in the bench |
| sp | s21_1g_db, bw_3db_ghz, s11_max_db, s22_max_db, s12_max_db, flatness_db, mu_min, k_min | `sp` from 0.05 to 30 GHz, 40 points a decade |
| noise | nf_2g_db | `.noise` with noiseless source and load resistors, source counted at 290 K |
| twotone | oip3_2g_dbm, im3_slope | tones at 1.99 and 2.01 GHz at -30 and -20 dBm each, one 100 ns window at each level, steps of at most 15 ps and 10 ps samples; OIP3 at the lower level, worse side |
| p1db | p1db_dbm, vce_max_v, vce1_max_v, vce2_max_v | one tone at 2 GHz held 6 ns at -20 dBm for the small-signal gain, then from -15 to -6 dBm in 1 dB steps of 6 ns; Vce of every HBT up to the first step past 1 dB compression |
| startup | vce_on_max_v, ring_ratio, out_error_mv, servo_vce_on_max_v, settle_us | VCC ramp from 0 to 3.3 V in 1 us, the fastest the block is rated for ("Bias servo and start-up clamp", section 2), blocks of 100 pF, 63.1 nF and 1 uF, run of 400 us plus 3000 block time constants, Gear integration at reltol 1e-5 |
| servo_margin | pm_min_deg, pm_worst_block_nf, fc_max_khz | command `letloop servo-margin`: opens the loop at Rb in the netlist under test and sweeps 21 blocks from 100 pF to 1 uF in `ac` |

Every deck but the noise deck, and the servo's loop deck, runs on
ngspice's KLU solver, because the extracted netlist of the RF floorplan
factors about ten times slower with the default sparse solver and its
operating point failed there at one mismatch sample. ngspice does not run
noise analysis under KLU. On the same netlist the two solvers give the
same figures within 0.001 dB and 0.01 mV, except OIP3 at two corners
(`letloop:twotone:solver`).

An HBT counts as conducting in the start-up bench while its Vbe exceeds that
of a replica of its own size in the bench carrying 1 mA at about 1.5 V,
because the extracted netlist gives no device currents by name. ring_ratio
counts the start of the run as the first peak, so for a second-order
settling it is the overshoot. servo_vce_on_max_v counts a servo or clamp
HBT while its Vbe exceeds its rest Vbe less Vt ln 20 (5 % of its rest
current), with Vt ln 20 taken from two diodes of the bench at 100 uA and
5 uA. The start-up deck writes its stop time and
largest step beside the operating point, and the post fails on a record that
ends more than one step before that stop time.

Each measurement is checked against a known answer in `cargo test`. The
noise bench runs on a 6 dB resistive pad at 290 K (6.000 dB) and at 125 C
(7.070 dB against 7.069 dB). The two-tone bench runs on a behavioural cubic
(20.22 dBm against 20.18 dBm), the p1db bench on a behavioural hard clipper
(within 0.2 dB of the describing-function answer), and ring_ratio is taken on second-order step responses of known damping. The servo's phase margin is checked against a two-pole loop of known poles and gain (within 0.2 degrees), and vceil against a hand value (1.3335 V for 180 ohm, 385 ohm and 13.6 mA).

Rows keyed `letloop:draw:NAME` record resistor values from a random draw
that changed no row the design meets. A draw is a score and gates nothing.
Its row is removed when a rerun of the same change fails a row that the
design then meets, or when the analysis shows that every figure stays
inside its limit under that change.

## 4 Analysis

The loop-transmission analysis of the gain-block article and the feedback
stage of the amplifier lecture notes are held against ngspice by
`letloop compare`. It simulates the schematic netlists of
design/darlington.toml and design/feedback_stage.toml at tt_27 and sets
predicted S21, input and output resistance and 3 dB bandwidth against the
simulated ones. Agreement must be within 1 dB and 20 percent. The
comparison's own sweep runs from 50 MHz to 105.7 GHz (40 points a decade),
and the prediction searches for the 3 dB fall up to 100 GHz, so that the
bandwidth falls inside the span. The sp bench keeps its 30 GHz span. A
figure that either side cannot state, such as a bandwidth with no fall by
100 GHz or a design that the analysis cannot predict, gets the verdict "not
compared", which counts as a miss. Every miss must stand in
`signoff/pending` under `letloop:compare:DESIGN:FIGURE` with both figures
(for the Darlington `letloop:compare:darlington:FIGURE:NETLIST`, with its
worst corner), and the command fails on a miss that is not listed and on a
listed row that no longer misses. With `--corners` the Darlington is
compared at the nine corners on the schematic and on the extracted netlist
of build/pex, whose extractor is printed. There the prediction carries the
drawn block's wiring as `letloop wiring` estimates it from the layout
writer's shapes and build/cells, with the inductance at zero because the
extraction holds only R and C. On the extracted netlist the
noise figure at 2 GHz is also compared at the two wcs corners at 125 C
(within 1 dB), and on both netlists OUT and each HBT instance's Vce must
agree within 50 mV and its collector current within 10 percent. A pending
row of a netlist that was not run at every corner is left unjudged. The
simulated noise figure comes from the noise bench's own deck, tb/noise.sp.
The results and their differences are in Analysis against simulation.

The loop itself is compared too. The loop-gain bench, tb/loopgain.sp,
breaks the loop at Q1's base with Tian's double-injection probe: Q1's base
terminal moves to node loop_q1b, a zero-volt source vloop runs from there
to the base net and a zero-amp source iloop injects into the base net.
`letloop build DESIGN --loop-probe` writes the schematic with the probe as
build/loop/NAME.spice beside the unchanged one, and `letloop loop-probe
DESIGN NETLIST --out FILE` puts the same probe into another netlist of the
block, such as the klayout-pex one. The deck runs three copies of the
block (both ports in 50 ohm, IN open, OUT open) with a voltage and a
current injection from 10 MHz to 100 GHz, and `letloop measure loopgain
--dir RUN` prints the return ratio's figures: |T| and the phase of -T at
0.1, 1, 3 and 10 GHz and the smallest |1 - T| with both ports terminated,
and for each open port the unity crossing and the phase margin, or a line
that says the crossing is absent. signoff does not run this bench, because
its netlists hold no probe. `letloop compare` runs it on the probed
schematic and, with `--corners`, on the probed extraction at every corner,
in the folder loopgain/ of each run, and sets the figures of (9) against it
(20 percent on magnitudes, |1 - T| and crossings, 10 degrees on phases and
margins). Method, hand check and results are in Analysis against
simulation, section 7.

`letloop speed` evaluates the description as one candidate of a sizing
search, on one thread: the analysis at every corner with its drawing made
in memory each time, the analysis alone with the wiring of one drawing,
and ngspice's sp deck of the comparison at every corner. It prints the
rate of each and the ratios. It is a benchmark, not a test; its figures
are in Analysis against simulation, section 8.

The analysis reads two tables, both written by `letloop characterize` from
the kit's models under PDK_ROOT and committed. tables/npn13g2.csv holds the
npn13G2 small-signal parameters from ngspice operating points, and
tables/passives.csv the kit's resistor and capacitor parameters. `make test`
writes them again into build/tables, and signoff's rebuilt check compares
them with the committed ones.

| Command | What it does |
|---|---|
| `make tables` | writes build/tables from the kit (`letloop characterize`) |
| `make compare` | runs `letloop compare` on both descriptions with `--corners`, after the klayout-pex extraction |
| `make wiring` | prints the wiring table of the drawn block and holds it against the klayout-pex extraction (`letloop wiring --check build/pex`) |
| `letloop speed` | the analysis against ngspice in evaluations of one candidate per second (run it pinned to one core, `taskset -c 0`) |

`letloop wiring design/darlington.toml` prints each net's capacitance, the
series resistance of the branches that the description lists and the
inductance of its signal loops, estimated from the shapes the layout writer
draws and the kit's layer stack (the ITF file under PDK_ROOT). With
`--check` it sets them against the klayout-pex capacitor table and against
ngspice's DC solution on the full extracted netlist. Agreement must be
within 20 percent on every net above 5 fF and every branch above 0.5 ohm,
and every miss stands in `signoff/pending` under `letloop:wiring:NAME`.
The description also sets a budget on each branch and loop, which the
command judges on the drawn figures at every run (misses under
`letloop:wiring:budget:NAME`).
Method and results are in Analysis against simulation, section 5.

## 5 Extraction

layout/extract.sh writes build/pex/darlington.spice, which the benches
simulate, and names the extractor in build/pex/extractor.txt. The plan asks
for klayout-pex. The registry serves it as klayout-pex 0.11.1 (the newer name
kpex is not served), installed into a venv of pyenv's Python 3.12.1. The
fallback is `signoff extract`, which runs Magic with signoff's corrections
for npn13G2 and gives the wires no resistance.

The full RC network of the block has about 5,100 nodes, 9,950 resistors and
11,900 capacitors. A 240 ns transient on it took 788 s at one corner (121 s
with KLU), against the plan's 60 s for the two-tone bench. klayout-pex
therefore reduces the network with TICER, removing every node whose time
constant is below 0.1 ps, which left 662 nodes on the layout of that
comparison and leaves 1,464 nodes, 5,457 resistors and 12,313 capacitors on
the RF floorplan. The full netlist is kept
as build/pex/darlington.full.spice. klayout-pex's own admittance check of the
reduction stops at this size (it exceeds its limit of one million coupling
updates), so the reduction was compared by simulation instead. The table
below gives the largest difference at the nine corners between the two
netlists (`signoff sim` of the sp and dc benches with `-D pex=` pointing at
each, 2026-12-24, extraction of commit f05de28).

| Figure | Largest difference, reduced minus full |
|---|---|
| s21_1g_db | -0.0001 dB |
| s11_max_db | +0.004 dB |
| s22_max_db | +0.0007 dB |
| s12_max_db | +0.00002 dB |
| bw_3db_ghz | -0.002 GHz |
| mu_min | +0.0001 |
| icc_ma | -0.0002 mA |

A two-tone transient at tt_27 (-30 dBm a tone, 120 ns, steps of 25 ps) gave
the same tone powers on both netlists to 0.01 dB and ran in 4.8 s instead of
121 s. Its third-order products read -79.9 and -80.8 dBm on the full netlist
and -82.1 and -82.2 dBm on the reduced one. The full netlist with 10 ps
steps gave -82.4 dBm on both sides, so most of that gap is the step size,
and the bench took 10 ps steps (15 ps since the bench-time study of the
CI budget, section 12). These comparisons were not repeated on the
layout with the servo and clamp.

Of the reduced network's 12,313 capacitors, 7,574 lie below 10 aF and hold
14 fF together, yet they make up a third of the nonzero entries of the
matrix that every step of a transient factors. In the netlist that the
benches simulate, layout/pex_netlist.py moves each wiring capacitor below
10 aF to VSS at both its ends, summed into one capacitor a node, as
extractors lump coupling below a threshold; 10 aF is the threshold below
which Magic's ext2spice leaves capacitors out by default (cthresh 0.01 fF).
The netlist's first lines and build/pex/extractor.txt say so. On the
floorplan's extraction this took the matrix from 63,766 to 43,211 nonzero
entries and one two-tone run at tt_27 from 62 to 35 to 40 s. Over the nine
corners the rows of the sp, dc and noise benches, which did not change,
moved by at most 0.05 dB (S22), 0.04 GHz (bandwidth) and 0.004 (mu)
(`signoff run --only spec` of 2026-12-25 against the CI run of the CI
budget, section 11; section 12 there gives the rest).

The rhigh resistors are the kit's bent PCell. The kit's LVS reads a bent
rhigh's length off the inner edge of its end segments and adds the width,
so layout/pex_netlist.py hands klayout-pex a schematic with each length in
that convention and turns the result back into the PCell's segment length
and bend count, which the schematic and signoff's LVS use.

## 6 Tools

The tools below must be on the machine. CI installs the Rust crates, the
extraction venv and the Debian packages it needs.

| Tool | Use |
|---|---|
| Rust (cargo) | the letloop crate |
| KLayout with the IHP PCells (KLAYOUT_PATH under PDK_ROOT) | npn13G2 cells, the kit's DRC deck inside signoff |
| ngspice 45 | benches, run by signoff |
| Magic and Netgen | LVS and the fallback extraction, run by signoff |
| signoff | the project's sign-off |
| Python 3.12 (pyenv's 3.12.1) | klayout-pex |
| IHP SG13G2 under PDK_ROOT (default /opt/pdk) | models, layout rules, PCells |

Four machine paths stay in the scripts, because the tools live there on the
project's machines. Each can be overridden, and each is checked before use
with an error that names it.

| Path | Variable | Checked by |
|---|---|---|
| /root/.rustup, with cargo in /root/.cargo/bin | RUSTUP_HOME, PATH | .ci/run |
| /opt/pdk | PDK_ROOT | `make kit`, run before the PCells and by `make test` |
| /usr/bin/python3 | PYTHON | `make unit` |
| /root/.pyenv/versions/3.12.1/bin/python | KPEX_PYTHON | layout/extract.sh, before it makes the klayout-pex venv |

Tests and scripts write only under build/ (and cargo's target/) or into a
new folder in TMPDIR.
