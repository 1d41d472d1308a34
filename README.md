# kanaryflop

An open library of timing-error-detecting flip-flops for SkyWater SKY130, generated from YAML.
Every cell is a double-height standard cell (5.44 um: two sky130_fd_sc_hd rows, the upper one
mirrored) on the library's own 0.46 um site `kanaryflop_dh`, with VGND on both outer met1 rails,
VPWR on the shared middle rail, pins on li1 at track positions, and no taps inside: cells abut
sky130_fd_sc_hd cells and rely on its `tapvpwrvgnd_1` tap cells. Devices are sized so rise and
fall balance, from P:N ratios and stack factors the project measures itself in ngspice.

## Two commands (fresh machine)

```
make          # builds the library: characterisation, every cell and view, sign-off, reports
make test     # rebuilds every cell from source and runs the tests (what .ci/run calls)
```

`.ci/run` runs the same steps as stages (venv, tools, cells, tests) and prints each stage's
wall time; pytest closes with its `N passed` line.

Both create `.venv` (Python 3.11) and install the package with its dependencies (laygo2, numpy,
pyyaml, matplotlib, gdstk, klayout, pytest). `make tools` checks the system tools and says which
is missing: magic, netgen, klayout, ngspice, openroad, sta, iverilog, and the SKY130 kit in
`$PDK_ROOT` (default /opt/pdk, `$PDK` sky130A). Generated layout (GDS, .mag), extraction output
and simulation files go to the git-ignored `build/`; small views go to `lib/`, short reports to
`reports/`. A report names the repository's files relative to it, the kit's as
`$PDK_ROOT/...` and any other by its name alone (kanaryflop/paths.py), and the reports `make`
writes hold no run times (`kanaryflop bench` measures those): `make` and `make test` leave
`git status` clean (tests/test_reports_portable.py; a test that did not run fails:
tests/conftest.py).

The command line: `.venv/bin/kanaryflop --help` (`validate`, `characterise`,
`bench-characterise`, `build`, `views`, `signoff`, `measure`, `layout-metrics`, `not-met`,
`check-tools`, ...).

What the library does not meet yet is one list, written from the code by `kanaryflop not-met`
(part of `make`; `.ci/run` prints it at its end): reports/not_met.md. Today it holds the four
families without a generator, the benchmark's projection of the test suite for the specs'
cells (48 min on 2 cores against issue 20's 30: reports/bench.md), and the independent
constraint bench's findings (issue 31): the entries that disagree with the Liberty (5 of the
102 first points at tt/ss/ff, 19 of the 258 entries at tt), the 448 entries it has not run (ss
and ff beyond the first point) and the 14 listed misses of CI's seeded entries; every
library cell meets its width target (each family's `TARGET_SITES`), the 29-site room and the
wiring style.

## Status

| family | cells | state |
|---|---|---|
| error_or4 | kanaryflop__or4_1, kanaryflop__or4_2 | dense li1-wired template (11 / 13 sites, no met2), signed off (reports/signoff/summary.md), all views in lib/ |
| sticky_error_latch | kanaryflop__errlatch_1 | dense li1-wired template (6 sites, no met2), signed off, all views in lib/ (Liberty: a latch with preset E and clear !CLR_B) |
| razor_ff | kanaryflop__razor_1, kanaryflop__razor_2, kanaryflop__razor_4 | dense li1-wired template (19 / 20 / 22 sites, no met2), clock-gated compare (ERR = !CLK & (Q ^ S), no glitch: issue 16), signed off 6/6, balanced within 10 % at tt (Q, ERR, CLK->Q across drives), all views in lib/, placed and routed in the block |
| razor_ff_reset, transition_detector_ff, double_sampling_ff, canary_ff | specs, reference models and Verilog models only | no generator yet; the Razor's latch pairs on the dense template are what they will be built from |

`kanaryflop build` builds the library's cells; a drive the specs ask for that a family cannot
build yet would be listed by `library.missing_drives()` with its reason (none today;
tests/test_library_cells.py checks that every cell the specs ask for is built or listed).

Measured on the committed build (8-core machine; one core per check):

| | or4_1 | or4_2 | errlatch_1 |
|---|---|---|---|
| Magic DRC full, tapped / abutment array | 0 / 0 | 0 / 0 | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), tapped / array | 0 / 0 | 0 / 0 | 0 / 0 |
| netgen LVS | match uniquely | match uniquely | match uniquely |
| PEX (C and R+C) tt and ss | 32/32, 32/32 full swing | 32/32, 32/32 | 24/24, 24/24 (sequence from the reference model) |
| area | 27.53 um2 (kit or4_1: 7.51) | 32.53 um2 (kit or4_2: 8.76) | 15.01 um2 (was 22.52; kit o21ai_1 + 2 inv_1: 12.51) |
| rise/fall mismatch at X, worst pin (tolerance 10 %; R+C, 50 ps, `kanaryflop measure`) | 6.5 % (kit or4_1: 127 %) | 2.5 % (kit or4_2: 136 %) | ERR rise (E) vs fall (CLR_B): 9.7 % at tt from the Liberty middle point (ss 18.5 %, ff 1.8 %); not yet on the OR4's balance bench |
| delay, tt middle table point | 161 ps worst A..D to X, 4 fF (kit: 499 ps) | 185 ps at 8 fF (kit: 663 ps) | E to ERR 213 ps, CLR_B to ERR 194 ps (8 fF, 0.12 ns slew) |
| input capacitance | 6.2 fF (kit: 2.3 fF) | 6.3 fF (kit: 2.3 fF) | E 3.1 fF, CLR_B 2.4 fF |
| one cell through the whole harness (one core) | 24 s | 24 s | 23 s |

The balanced, double-height OR4 is 3.7 times the kit's area and three times its input
capacitance; in return it is three times faster in its slow (falling) direction and balanced.
The error latch (OAI21 with its pull-up chain in two fingers, plus two inverters: 12 devices, 2.76 um wide on the dense template) is 1.2 times the area of the
same circuit built from kit cells; minimum pulses (the Liberty's, issue 31): E high 91 ps sets it, CLR_B
low 96 ps clears it (tt, fastest slew; 0.27/0.31 ns at 0.5 ns slews, no longer the ramp); leakage 0.9 to 2.7 nW by state.

### Balance and the stack factor

The characteriser reports both what the issue asked for, DC stack factors k_n = I_1/I_n with
alpha fitted to k_n = 1 + alpha (n - 1), and delay-equivalent factors from transient runs per
switching position (`kanaryflop/characterise/stack_delay.py`). The cells are sized with the
latter, because the DC figure mis-predicts switching stacks: at tt 1.8 V the pfet_01v8 DC k4 is
4.61 (fit 4.59), and the OR4 sized with it rose 21 % faster than it fell (X1; X2 17 %). The
delay factors are 3.16 (switching device next to the output) to 4.54 (next to the rail), and the
OR4's two chains give each input one position of each kind: effective k4 = 3.92. Sized with it:
X1 6.5 %, X2 2.5 % (reports/compare.md).

The textbook factor n = 4 lies within 2 % of 3.92, so at 1.8 V the naive sizing is **not** worse
than the measured one by a margin a tolerance can separate (X1 7.8 %, X2 3.7 %:
reports/measure/*__naive.json). The project does not pick a tolerance to make it fail. The
product has no switch for the naive sizing: `make naive-stack` (tests/naive_stack.py) copies the
package into build/naive_stack/, applies tests/faults/naive_stack.patch to the copy (k4 = 4 for
every pull-up stack, the cells reported as kind "naive"), runs the copy's `kanaryflop measure` on
the OR4s and copies its `<cell>__naive.json` into reports/measure/; tests/test_balance.py builds
and measures the naive X1 the same way.

pfet_01v8_hvt (the kit's choice) needs P:N 4.46 at tt for balance; a balanced OR4 with it does
not fit the 5.44 um template, so the OR4 spec uses pfet_01v8 (P:N 1.82).

### The Razor flip-flop layout (issues 14, 16)

The Razor-style flip-flop (50 devices in the X1: six clocked inverters, five inverters, the
clock-gated compare and the ERR inverter) is drawn on the dense template as stick text, row by
row (`kanaryflop/cells/razor.py`, `layout`, `compact`); nothing is searched when it is built.
(benchmark of a rebuild: `taskset -c 7 /usr/bin/time -f "%e s %M KB" .venv/bin/kanaryflop
build -j 1 kanaryflop__razor_1`, likewise _2 and _4; 1.9-3.1 s on one core at issue 14.)

- **The compare (issue 16).** xn = ~(ckb (s hb + sb h)), ERR = ~xn = !CLK & (Q ^ S): each branch
  of the AOI22's pull-down is a three-high stack with a ckb nfet, and two ckb pfets pull xn up
  (one from VPWR, one from the pull-up's middle node e). The compare evaluates only while both
  latches it reads are closed: the ckb edge that opens the slave and the shadow at the rising
  edge cuts its pull-down and pulls xn up at once, while a changing s or h reaches xn only
  through its clocked inverter and the stack. The ungated AOI22 raised ERR to about 1 V at tt
  (R+C) whenever a D that met setup moved Q. The pfet from e pulls xn up only where (s | hb)
  holds e at VPWR: the error the slower branch flags (s hb, its ckb nfet next to xn) clears
  through one pfet, the other through two, so each clear is as fast as its flag.
- **Latch pairs.** A clocked inverter needs ck on one stack and ckb on the other, which a
  column (one gate net per row) cannot carry. So the two inverters of a latch are drawn with
  opposite stack orders (kind A: pfet clock next to VPWR, nfet clock next to the output; kind
  B the other way round): the B and the A inverter then share their output diffusion in both
  rows, the ckb gates of both stand in one column, and the pair takes four gate columns
  (ck, data, ckb, data), each with an nfet and a pfet of one net. A B of one latch beside an A
  of another shares a ck column and the rails, so the master and the shadow pair sit end to end
  in the top row. The schematic (`topology`) states these stack orders; LVS matches uniquely.
- **Rows that share their columns.** The slave pair stands in the bottom row under the master's
  columns, so ck, ckb and mb run through both rows on one poly line; D, the other clock columns,
  h, hb, s and the compare's ckb gates reach the other row on poly too (a single-row column
  contacted in the band of the row that drives its net, its poly crossing the other row where
  that has no device). In the X1 and X2 (`compact`) M shares the master's VGND at column 0,
  the Q inverter stands in the top row over the compare's s gate (one poly line), H over its
  h gate, and the compare is drawn mirrored; the X4 keeps the issue-14 order with the compare
  in its first order. Only Q (X2, X4) and ERR (X4) join the rows on li1.
- **Band tracks** (`Layout(band_tracks=True)`): signal contacts sit at the rail side of their
  device and a gate pad's li1 lies along the band wherever its neighbour's does not, so the li1
  tracks beside each gate band (y 0.85 and 1.53 um, mirrored) are free for wiring; met1 jumpers
  are drawn at the minimum width between their mcon pads.
- **Sizes** from the characteriser's P:N (1.82) with the boosts measured on the extracted
  cells (`BOOST`: the CK and CKB inverters' pfets, the slave's input CI3's nfets, Q's, M's and
  ERR's pfets; the compare's stack nfets at the row's widest, 650 nm, its pull-up and ckb pfets
  at the narrowest, 420 nm; `BOOST_DRIVE`: the X2's and X4's Q nfets 1.24x, and in the X4 CI3
  and both clock inverters at the rows' widest devices, 650 / 970 nm).

| drive | width | area | devices / um2 | li1 cover | met1 outside rails | state |
|---|---|---|---|---|---|---|
| X1 | 8.74 um (19 sites) | 47.55 um2 | 1.05 | 28 % | 7.8 % | library, sign-off 6/6 |
| X2 | 9.20 um (20 sites) | 50.05 um2 | 1.08 | 30 % | 9.9 % | library, sign-off 6/6 |
| X4 | 10.12 um (22 sites) | 55.05 um2 | 1.13 | 28 % | 8.5 % | library, sign-off 6/6 |

None has met2 or via1. The kit composite of the same function (dfxtp_1 + dlxtn_1 + xor2_1) is
43.8 um2: the X1 is 1.09 times that (and that composite's XOR is not gated: it glitches too).

## Detection bench and when ERR is valid (issues 5, 6)

`kanaryflop err-valid` (`make err-valid`) measures, per corner and drive, when ERR is valid after
CLK's falling 50 % point, on the R+C extracted netlist against the committed Liberty: the worst
settling time (within 10 % of VDD of the final value, for good) over every D arrival outside the
Liberty's apertures, rounded up to 10 ps, is the *stated ERR valid time*; the datasheet prints
it. Inside the window-end aperture (where the shadow latch closes on a changing D) a 1 ps sweep
gives the worst settling seen, and the latch's decision point is bisected to 0.1 fs and settling
measured 1e-12 to 1e-15 s from it (reports/err_valid.md; `kanaryflop err-valid -j 4` at a676516, the
Liberty of issue 31's two cycles, 2258 s beside a constraint-bench run on the 8-core machine):

| | tt X1 / X2 / X4 | ss X1 / X2 / X4 | ff X1 / X2 / X4 |
|---|---|---|---|
| ERR valid after CLK falls, D outside the apertures (ps) | 310 / 310 / 330 | 570 / 570 / 630 | 210 / 200 / 220 |
| worst in the window-end aperture, 1 ps grid (ps) | 559 / 601 / 565 | 1324 / 1355 / 1244 | 335 / 322 / 338 |
| shadow latch regeneration tau (ps) | 43 / 42 / 46 | 105 / 104 / 109 | 22 / 23 / 24 |

(With the ungated compare of issue 14 the stated times were 460 / 450 / 440 ps at tt and
840 / 830 / 840 at ss: the gated compare flags an error from CLK's falling edge through CKB and
the compare's stack, where the old one followed D through the shadow latch.)

The valid time is set by D arriving at the window's end (the shadow still takes it after CLK
falls).
Settling grows by tau ln 10 per decade of distance from the decision point (R^2 >= 0.998 at
every corner and drive: R^2 1.000 on the dense layouts; these runs use ngspice reltol 1e-6, because at the characterisation
decks' 1e-4 the solver's own error near the decision point stood in for the offset: the X2 at
ss settled 1567/2040/2218 ps at 1e-12/1e-13/1e-14 s, no exponential fit): a
design reading ERR must allow the stated time plus tau ln(T_w / delta) for the metastable case,
or synchronise ERR.

`kanaryflop detection [cells] [--corners tt ss ff]` (also `make detection`; issue 16) sweeps D's
arrival across the clock edge, D rising (Q 0 -> 1) and falling (Q 1 -> 0): 101 arrivals from
0.5 ns before the rising edge to 0.5 ns past the falling edge in 20 ps steps (1 % of the 2 ns
period), each its own ngspice run on the R+C extraction, at tt, ss and ff. ERR and Q are watched
over the whole run, not sampled: `.meas` max and min of v(ERR) over five intervals (before the
edge under test, the window until ERR is valid, from the stated ERR valid time after CLK falls to
the next rising edge, that edge's clearing, and from the valid time after it to the end) and of
v(Q) where read and after the next edge (kanaryflop/verify/detection.py, `MEASURES`). Judged
per arrival (`judge`, 10 % of VDD either side): outside the window (captured, or the next cycle's
data) ERR stays below 10 % from the valid time after the first falling edge to the end; a
detected error is at or above 90 % from the valid time after CLK falls until the next rising
edge, and below 10 % from the valid time after that edge on; in the apertures either outcome,
but ERR may rise only if Q clearly missed D; Q at full swing at the reference model's value
(schematic/behaviour.py, its sampling moved into the Liberty's apertures). The window per
direction is the committed Liberty's first table point, each direction's own constraints, every
table read by its label (`rise_constraint`: D rising at the constrained transition, as Liberty
and STA read it; until issue 31 the characteriser filed `hold_rising` under the other direction:
verify/sweep.py `TABLE`, checked against the constraint searches' stimulus). Beside the 101
arrivals of the 20 ps grid, each direction has its window's four aperture ends and arrivals
2, 4, 6, 8 and 10 ps either side of each (`sweep.sweep_arrivals`: up to 145 per direction), so
the window is judged at 2 ps resolution where it matters. A planted fault
(tests/faults/hold_rising_swapped.patch, applied to a copy of the package: its Liberty writer
exchanges hold_rising's rise and fall tables) must make the bench disagree on razor_1 at tt
near the hold_rising ends, where the same arrivals agree with the Liberty as written
(tests/test_detection.py `test_swapped_hold_rising_tables_are_caught`). The valid time is
reports/err_valid.json's (refused if missing or stale; measured with D rising, `err_valid.window`). A plot per cell and corner (ERR's max and min
per arrival, three waveforms per direction) goes to build/detection/.

Both commands keep what is current: every cell's figures at a corner carry the key of their
inputs (`err_valid.input_key`: the Liberty window, the extracted netlist, the code of
kanaryflop/verify, libchar, tech and schematic, the corner's models; `detection.input_key`: the
corner's Liberty, the cell's ERR valid entry, the netlist, the same code and models), and a
figure whose key is the current inputs' is not simulated again (`KANARYFLOP_NOCACHE=1`
re-simulates). detection's figures are reports/detection.json, its table reports/detection.md.
Cold, on 2 cores, err-valid took more than 25 min for three Razors at three corners.

reports/detection.md, the clock-gated cells on their R+C extraction against the Liberty of issue
31's two cycles (`kanaryflop detection -j 4` at a676516, 145 arrivals per direction, 619 s beside
other work):
0 disagreements at tt, ss and ff on every drive, both directions; ERR outside the window at most
3.1-6.6 mV over every run; a detected error held at 1.48-1.92 V from the valid time to the next
rising edge. A detected
error must be clear from the Liberty's own clear after the next rising edge on (its
rising_edge CLK->ERR cell_fall plus fall_transition at the bench's slew and load: 320-330 ps
at tt, 620-640 ps at ss, 210-220 ps at ff; `detection.clear_ns`). With the old compare (issue 14's layout) the bench failed every drive:
with D falling, ERR glitched to 1.3-1.96 V outside the window at every corner.

Planted faults (tests/test_detection.py), each a patch under tests/faults/ that the test applies
to a copy of the package (tests/planted.py; the product has none of them):
ungated_compare.patch gives the copy an `ungate_compare` that removes the clock gating from a
netlist by device (the ckb pfets onto xn get their gate on VPWR, the ckb nfets of xn's pull-down
are shorted; ValueError if it finds none): the design's netlist so edited fails the bench with
ERR outside the window at every corner (1.83 V on the X1 at tt); weak_err_pullup.patch then
leaves ERR's pull-up at 0.06 of its W/L, so the glitch peaks at 11.3 % of VDD at tt (204 mV): it
fails too, on the same criterion. cut_shadow_node.patch makes the copy's layout generator leave
out the contacts that join the shadow storage node to the clocked inverter that writes it: the
Razor that copy builds fails LVS and the bench. The judgement's limits are tested on synthetic values 1 mV
either side. Reading 100 ps before the stated time at ss fails only at the window's end.

The last session's ss "metastability" disagreements were this: the bench read at a fixed 0.9 ns
after the falling edge, before ERR for a D at the window's end had finished rising (a normal
D -> ERR delay, not a slow latch). The constraint searches now also apply their 10 % pushout to
the output's last crossing into full swing, and a search's first guess uses only table points
nearer the centre, so the Liberty no longer depends on how many workers ran it (a 1-job and a
6-job run had differed in a 4th digit).

## The error latch on a Razor's ERR, no gate (issue 16)

`kanaryflop sticky [cells] [--netlist rc schematic]` wires a Razor's ERR straight to
`kanaryflop__errlatch_1`'s E in one deck (both cells' netlists; the Razor's R+C extraction by
default, `schematic` for its topology's netlist) and runs 200 cycles of seeded random D (seed
16) that keep 50 ps clear of every D constraint in the Razor's Liberty, at tt and ss, each run
one ngspice process: both ERRs must stay below 10 % of VDD, and Q must take every D. A planted
fault, the same run with D arriving late inside the detection window at a seeded cycle, must
set the latch by the next falling edge and hold it until CLR_B (reports/sticky.md).

On the R+C extractions of the clock-gated cells (reports/sticky.md): over 200 cycles the Razor's
ERR stays at 4-10 mV (tt) / 5-12 mV (ss) and the latch at 3-4 mV on every drive; the late D at
cycle 78 sets the latch, which holds to CLR_B. 12 runs in 417 s on 2 cores. With the old
compare (ERR = Q xor S; the layout before issue 16) the clean run failed on every drive: ERR
pulsed to 1.51 / 1.84 / 1.83 V (X1 / X2 / X4, tt; 1.36 / 1.65 / 1.62 V at ss) in 50 of 200
cycles, 260-280 ps after a rising edge where Q moved, and set the latch in the X2 and X4 (at
the first such edge, cycle 14). The block's CLK-low gate in front of the latch is gone
(block/README.md). tests/test_sticky.py also runs the compare with its clock gate tied off (the
old function, a planted fault): it must fail the clean run (ERR 0.75 V at tt).

## The flip-flops next to the kit

`kanaryflop compare-seq` (part of `make measure`) runs the Razor cells and the kit composite
dfxtp_1 + dlxtp_1 + xor2_1 (43.8 um2; dlxtp_1 is dlxtn_1's size with the enable in the phase this
function needs) on their own R+C extracted layouts, each of its 348 instances its own ngspice run
(`-j` at a time: 87 s on 2 cores; side by side in two decks they took 615 s), and writes the section
"Razor flip-flops next to the kit" of reports/compare.md (and reports/compare_seq.json, which
each Razor datasheet prints beside the cell's own figures): area, CLK->Q, setup/hold (20 ps sweep,
10 % push-out), energy per cycle at 0/10/100 % D activity, leakage. At tt, 4 fF per unit of
drive, on the balanced layouts:

| | area um2 | CLK->Q rise / fall ps | setup / hold ps | energy per cycle at 10 % D activity | leakage |
|---|---|---|---|---|---|
| razor_1 | 47.55 (x1.09) | 304 / 302 (x0.92) | 40 / 20 | 0.060 pJ (x0.86) | 8.1 nW (x0.44) |
| razor_2 | 50.05 (x1.14) | 324 / 326 (x0.99) | 40 / 20 | 0.062 pJ (x0.89) | 9.3 nW (x0.51) |
| razor_4 | 55.05 (x1.26) | 311 / 330 (x1.00) | 60 / 0 | 0.070 pJ (x1.02) | 14.2 nW (x0.78) |
| kit dfxtp_1 + dlxtp_1 + xor2_1 | 43.79 | 331 / 300 | 80 / -60 | 0.069 pJ | 18.4 nW |

On the stick template the X1 was 1.8 times the composite's area and 26 % slower from CLK to Q
(77.57 um2, 418 / 378 ps, 0.083 pJ, 26.1 nW); on the dense template it is 1.09 times the
area and as fast, with less energy per cycle: the li1 wiring carries a fraction of the stick
layout's met1/met2 capacitance. The leakage column is compare-seq's static supply power with
CLK low after one edge, within its two-period run (the same code for both); held 2-3 us after the last edge the kit composite draws
about 0.1 nW (shared/notes/kit-layout-style.md), so it is not a settled figure for either.

## LEF pins

A signal pin's PORT lists its li1 pin shape and the met1/met2 its net reaches inside the cell;
every other li1, met1, met2 shape and every mcon and via1 cut is OBS. With the li1 shape alone
OpenROAD found no access point on pins the cell routes on metal, and routed over cell met2 it did
not know about; without the mcon cuts it dropped its access mcon 35-45 nm beside the cell's own
(ct.1/ct.2 in the merged GDS).

## The library in OpenROAD-flow-scripts (issue 17)

The library ships its integration with OpenROAD-flow-scripts' sky130hd platform in `lib/orfs/`.
After `make` (which builds the cells' GDS into build/cells), a design's config.mk needs two lines:

```
export KANARYFLOP_HOME = /path/to/kanaryflop
include $(KANARYFLOP_HOME)/lib/orfs/config.mk
```

and its SDC one, after its clocks: `source $::env(KANARYFLOP_HOME)/lib/orfs/kanaryflop.sdc`.
Instantiate the library's cells by name in the RTL; everything else of the platform stays as it
is. What the fragment does, and why (each measured, shared/notes/openroad-double-height.md):

- Views: ADDITIONAL_LEFS (with the library's own SITE `kanaryflop_dh`), ADDITIONAL_LIBS (tt: the
  platform times at tt), ADDITIONAL_GDS (every MACRO of the LEF; it stops if one is not built),
  ADDITIONAL_SITES (placement puts the double-height cells on rows of that site, each starting on
  a VGND rail).
- Every library cell is `dont_use : true` in its Liberty: ABC and the resizer never pick one
  (ABC mapped ordinary logic onto the OR4; the resizer swapped Razor drives of one footprint),
  while the instances in your RTL stay. ORFS's DONT_USE_CELLS is not applied in the floorplan's
  repair_timing, and dont_touch stops CTS on the Razors' clock pins; the Liberty flag works in
  every step, and a user who wants synthesis to infer the cells can remove it in one place.
- PRE/POST_PDN_TCL take the `kanaryflop_dh` rows out while pdngen runs and put them back: pdngen
  picks each met1 followpin's net from the row orientation, and with the double-height rows
  present some rails that must be VGND come out VPWR; routing and the power-grid check do not
  see it. The cells need no met2, so the platform's met1-to-met4 via stacks do not touch them.
- PRE/POST_GLOBAL_ROUTE_TCL keep each clock's waveform: the platform's write_ref_sdc.tcl
  re-creates the clocks at a 50 % duty cycle, and every stage after global routing would time the
  Razor's falling-edge checks at half the period.
- PLATFORM_TCL (`kanaryflop.tcl`) times the sticky latch's preset/clear arcs, so the ERR network
  (Razor ERR, OR4 tree, latch, out) is a timed path; the flow rewrites the SDC each stage, so an
  SDC cannot carry the setting.
- `kanaryflop.sdc`: a multicycle of 2 on the Razor's falling-edge (shadow latch) setup checks; the
  hold stays at the launch cycle's falling edge, and the flow's hold repair pads the paths.

The sticky latch's Liberty is a D latch whose enable and data express set and clear (Yosys'
`read_liberty -wb`, which ORFS runs on every Liberty, refuses a latch group with only preset and
clear; tests prove the two forms equivalent).

`make block` (block/, block/README.md) runs a block through it: an 8-bit, 2-stage Razor pipeline
whose ERR outputs are OR-collected by the library's OR4s into the sticky error latch, synthesised
from RTL, on the platform's own scripts plus the fragment, then signed off: reports/block.md.
Last run (`taskset -c 0,1 make block` at 8aac7ed, 2 cores: 132 s, of which the flow 85 s and
sign-off 31 s): 22 double-height library instances kept as written (none swapped, resized or
inserted), 48 dlygate4sd3_1 and 18 clkdlybuf4s50_1 from the flow's hold repair, CTS with 4 kit
clock buffers; router DRC 0; Magic DRC (full) 0 and KLayout sky130A_mr.drc 0 on the merged GDS;
netgen LVS match uniquely, no property error, the top's pins equivalent (100 devices, 128 nets);
rail polarity 0 wrong of 594 rail pins; the final SDC's clock 10 ns high 1.5 ns as the spec;
OpenSTA on per-corner OpenRCX SPEFs with the clock propagated (every driver annotated) met at
tt/ss/ff, 0 violators of any check type (worst setup 1.24 ns at ss, worst hold 0.07 ns at ff;
before issue 32 the sign-off timed the clock ideal), every Razor CLK's pulse width checked by
OpenSTA (worst slack 1.00 ns at ss), nothing unconstrained, the ERR network to `err` 2.06 ns of
slack at ss; Icarus with the tt SDF, interconnect delays annotated, 97/97 checks including a late
arrival flagged at bit 3, its 19 SDF messages all of the two expected kinds.

## The CI gate (issue 6)

`.ci/run` = venv, tools, `make cells` (every cell rebuilt from source), `make pytest` (pytest
-n on every core, `--dist loadgroup`): the sign-off harness on every cell, the timing views
rendered from the committed characterisation (refused unless its key is the current inputs')
and compared with lib/ digit for digit, one cell of every family re-characterised at tt from
scratch with one ngspice process (equal to the committed characterisation to the last bit), one
off-grid arc per cell re-simulated, OpenSTA on every Liberty, the Verilog models in Icarus, the
balance check, the detection bench and ERR valid time, the sticky latch behind every Razor, the
routed block (DRC, LVS, rail polarity, STA, gate-level simulation), and the damaged copies
(spacing cut, contact removed, inputs swapped, inner node and shadow node cut, LEF pin moved,
Liberty delay halved, naive stack, a met2 shape or too much met1 added to a copy of a cell, a
CDL device's W or L just past the kit's tolerance, two ports swapped; garbled reports of every
sign-off gate and of the block, one STA violation of each kind planted at one corner), and
finally `make not-met`, whose list it prints. tests/conftest.py only schedules: the tests of the
block's one shared run go to one worker, and they and the tests marked `long` are handed out
first.

Measured on clean clones with an empty HOME (`env -i HOME=<empty> PATH=... PDK_ROOT=...
FLOW_HOME=... bash .ci/run`), 2 cores each (`taskset -c 0,1`): at 0d241db (every run of the
tests characterised the six cells at tt, ss and ff from scratch) 396 passed in 2553 s (42.5 min;
4809 CPU s); at 5824688 (the committed characterisation; one ngspice thread everywhere) 398
passed in 817 s (13.6 min; 1580 CPU s); at c41691b 409 passed in 868 s and, on `taskset -c
4,5` at the same time, in 854 s (14.5 and 14.2 min); on all 8 cores (the machine otherwise
idle) 409 passed in 385 s (6.4 min), the one-process re-characterisation of the Razor X1 (314 s)
its longest test. The two changes behind it: the characterisation (about
2900 s of ngspice per run) is no longer repeated by every test run, and the sign-off's PEX
benches and the balance bench no longer run ngspice with two spinning OpenMP threads (a Razor's
sign-off 258 s -> 18 s on 2 cores). The longest single test is the one-process
re-characterisation of the Razor X1 at tt (about 250 s before issue 31).
Since issue 31 (every constraint point from every hidden state; the independent constraint
bench's seeded entries in CI): at 1c16a42, `taskset -c 0,1`, 461 passed, the tests 1741 s and
.ci/run 1789 s in all (29.8 min, beside a constraint-bench run on the machine's other 6 cores);
at 594c888 on an otherwise idle machine 461 passed, the tests 1836 s and .ci/run 1873 s (31.2
min): twice the 14.5 min before it, over issue 20's 20-minute target for today's cells and over
the 30 minutes the project allows CI on 2 cores. With the two cycles and 1 ps searches (issue 31)
at ac5bbe9, `taskset -c 0,1` beside constraint-bench runs on the other 6 cores: 469 passed, the
tests 2574 s and .ci/run 2622 s (43.7 min); the longest test the Razor X1's one-process fresh
characterisation, 1631 s, the suite's critical path (the next: the seeded constraint-bench
groups, 85-215 s each, and the sticky latch's clock-gated compare, 186-210 s per Razor). Since
then that test runs two ngspice processes (the committed database is made with one per core; the
tables do not depend on the job count). At c05c2c3: 469 passed, .ci/run 2739 s (45.7 min). With
the ten pulse-width slews (26 % more constraint runs) at a8d2019, a clean clone, empty HOME,
`taskset -c 0,1` beside constraint-bench runs on the other 6 cores: 482 passed and one failed
(reports/not_met.md not yet regenerated there), the tests 3072 s (51.2 min); the Razor X1's fresh
characterisation 1765 s. Not yet mended (issue 20 stays open; a row of reports/not_met.md).
With issue 32's verdict tests (damaged CDLs, garbled reports of every gate, planted STA
violations) at 0da47aa, a clean clone, empty HOME, `bash .ci/run` on all 8 cores of an otherwise
idle machine: 1007 passed, the tests 909 s, .ci/run 937 s (not measured on 2 cores).
`kanaryflop build` of one cell: 0.3-0.6 s for the latch and the OR4s, 1.9-3.1 s for a Razor,
76-136 MB peak (`/usr/bin/time`, one core).

What each stage costs, and what the cells of the specs would (issue 20), is a benchmark, not a
test: `make bench` (every core) or `taskset -c 0,1 .venv/bin/kanaryflop bench -j 2` (2 cores;
`--stages build signoff` or `make bench BENCH_STAGES="build signoff"` for a subset, `--out DIR`
for the report's directory). Its stages, in `make`'s order: build, pn-ratios (`kanaryflop
characterise`), characterise-cold:tt/ss/ff (`kanaryflop bench-liberty` per corner with
KANARYFLOP_NOCACHE=1), signoff, measure, compare-seq, err-valid, detection, block
(`python -m block.flow`) and tests (`pytest -q -n <j> tests`); each runs as a subprocess in
the repository, pinned to `-j` cores and given `-j`; the sign-off, P:N and block reports go to
build/bench/, the other stages rewrite their reports as `make` does (the report lists the
tracked files they changed). Per stage it records wall and CPU seconds (`os.wait4`: the stage
and every descendant it waited for), peak memory (the largest resident set among them) and the
ngspice simulations, counted through `KANARYFLOP_SIM_LOG` (kanaryflop/simlog.py: every
simulation of the project appends one line, naming the cell when there is one), and writes
reports/bench.md and reports/bench.json with the command, the core count, the commit (+dirty)
and the date, a per-cell table, and the projection for every cell of the specs, each costed as
its nearest built cell (a flip-flop-class family without a generator as the Razor of its
drive; the method is stated in the report). A failed stage is reported with its exit code and
the bench exits 1 at the end. All stages take about two hours on 2 cores (every stage cold:
`KANARYFLOP_NOCACHE=1` for the P:N characterisation and the Liberty corners).

Last run (reports/bench.md, at db077d1, 2 cores): pn-ratios 1683 s, the cold Liberty
characterisation 363/343/414 s at tt/ss/ff, sign-off 53 s for six cells, compare-seq 591 s
(87 s since 92d369c), err-valid 2063 s, detection 577 s, the block 118 s, the tests 783 s;
projected for the 15 cells of the specs (every flip-flop-class cell costed as the Razor of its
drive): the tests 2888 s (48 min: over issue 20's 30 minutes; a not-met row), err-valid 8398 s.
Most of a Razor's share of the tests is its own benches (the sticky latch's 4 x 200-cycle runs
per drive, the detection sweep, the one-process re-characterisation of the X1).

`make` on a clean clone, 2 cores (`taskset -c 6,7`, empty HOME): 216 s at 8c1bee5 (the P:N
report, the Liberty characterisation, the ERR valid and detection figures all kept under their
keys; compare-seq 91 s, sign-off 63 s), against 3302 s at a32ce9f (compare-seq in two shared
decks 615 s, err-valid 1974 s and detection 610 s re-simulated). A changed input re-simulates
what depends on it: a cell's layout change costs its Liberty corners (about 6 min on 2 cores
for all six cells per corner), err-valid and detection.

## Cell specs

One YAML file per family under `specs/`; `kanaryflop validate` checks them. Fields are described in
`kanaryflop/spec.py`. A bad spec stops with the file, the field, the bad value and what is allowed,
and nothing is written. The bad cases kept as tests are in `tests/cases/bad_specs/`.

## Characteriser and reports/characterise.json

`kanaryflop characterise` runs one ngspice session per corner (tt, ss, ff, sf, fs) in parallel and
writes `reports/characterise.json` and `reports/characterise.md`. The cell sizing code
(`kanaryflop/sizing.py`) reads only this file; no sizing constant is typed in. Schema:

```
{ "models": <model library used>,
  "corners": { "<corner>": { "temp_c": <C>,
      "supplies": { "<volts>": {
          "pn_ratio": { "<pfet>/<nfet>": <balanced Wp/Wn> },
          "stack": { "<device>": {"k2":..,"k3":..,"k4":..,"alpha":..,"residual":..} },
          "nfet_l_study": {...} } } } },
  "simulations": <count>, "wall_s": <seconds>, "key": <hash of the inputs> }
```

The report carries the key of its inputs (`characterise.run.report_key`: the supplies, corners,
device pairs, stack devices and L study the specs ask for, the code of kanaryflop/characterise
and kanaryflop/tech, the kit's model text of every corner, the ngspice version). `kanaryflop
characterise` (so `make`) keeps a report whose key is the current inputs' and re-simulates
otherwise, or with `--force` or `KANARYFLOP_NOCACHE=1`; tests/test_characterise.py checks that
the committed report is the current inputs'. The report committed before the key (at 0d241db)
was older than its code: re-simulated at 74aedcd, 1853 simulations in 1320 s on 4 cores (fs the
longest corner: 907), its 1.8 V tt figures (the only ones the cells are sized from) were
unchanged and the cells' GDS identical; the ss, ff and sf 1.8 V P:N ratios moved in the 4th-5th
digit, the 0.2/0.3 V rows more (issue 13: those searches do not settle run to run).

The delay-equivalent stack factors sit beside the DC ones as
`supplies."1.8".stack_delay.<device>` = {by_position: {n: [k(n, p) for p = 1..n]}, k2, k3, k4,
alpha, residual, conditions}.

`kanaryflop characterise --supplies 1.8` for all five corners: 79 simulations, 37 s on 8 cores;
`kanaryflop bench-characterise` prints the 2-core figure.

Models: the per-corner library `libs.tech/ngspice/sky130.lib.spice`. The combined library loads
faster, but its ss corner ran 12-17 % faster than the kit's own ss Liberty on the same extracted
cell, while the per-corner models tracked the kit's Liberty within about 5 %; the library is
compared with the kit's cells, so it uses the models that agree with the kit.

## Layout generator

Every cell is drawn on one template, the **dense template** (the met1/met2 stick template, its
maze router and its arrangement search are retired with issue 14).

### The dense template (laygo2 objects)

Each row of the double-height cell is drawn as a kit row: nfets next to VGND, one gate band,
pfets next to the shared VPWR rail; the top row is the mirror image. Internal wiring is li1 and
poly; met1 appears only as short jumpers where li1 has no way through; there is no met2 and no
via1 in any cell (`kanaryflop layout-metrics`, reports/layout_metrics.md).

- `kanaryflop/tech/template.py` (section "the dense template"): the y of the gate contacts (on the
  li1 track y = 1.19 um, mirrored 4.25 um), the largest nfet (0.655 um) and pfet (0.97 um) per
  row, and the pitch rules every column position follows: a contact beside a gate 215 nm, a gate
  beside a gate 420 nm (a gate contact beside a poly line), two gate contacts in one band 480 nm,
  a diffusion break 520 nm between contacts; each derived from the rule table and asserted.
- `kanaryflop/tech/grids.py`, the laygo2 objects the generator uses: a `PlacementGrid` whose x
  elements are the cell's S/D and gate columns (device instances are placed on it); three
  `RoutingGrid`s on the same columns and the li1 tracks: `poly` (poly vertical, li1 horizontal,
  via map = the gate contact: poly pad, licon, li1 pad), `li1` (li1 both ways, no via) and `m1`
  (met1 both ways, via map = mcon with its li1 and met1 enclosures); and the device templates
  `nmos` / `pmos` (laygo2 `UserDefinedTemplate`s of a diffusion strip: any width per device, any
  number of fingers, the kit's device names; diffusion, gate poly, S/D licons and their li1,
  each shape carrying its net). laygo2's own GDS exporters do not work here: the generator walks
  the laygo2 `Design` and writes through gdstk.
- `kanaryflop/layout/dense.py`: a family's generator declares diffusion strips in stick text
  (`L.strip("NB", 0, "q qb VGND CLR_B x q qb E x", widths)`: nodes and gate nets alternate, an
  internal node of a series stack is written `.n` and gets no contact), in which band each gate
  column that runs through both rows is contacted (`L.pads`), and its pins (`L.pins`). Columns
  take the tightest positions the pitch rules allow from the strips alone (a generator may ask
  for a wider gap where a li1 path must pass: `L.min_gap`). Devices of one net share diffusion
  (each stage's strips are written as Euler paths and abut on shared rails), gates of series
  stacks stand 420 nm apart with their contacts alternating between the two bands, and a device
  wider than its row folds into fingers (the OR4's 1.5 um pull-up chains as two parallel chains
  of 0.75 um, one finger in each pfet row; the schematic states the folds).
- `kanaryflop/layout/li_router.py`: the wiring, found by a deterministic negotiated-congestion
  router on the laygo2 li1 grid: li1 everywhere (it passes under the VPWR rail, so nets change
  rows on li1), met1 (4x the cost per nm, each mcon 3000) only where li1 has no way through;
  every net in a fixed order, a fixed number of passes, nothing kept from one build to the next.
  Each pin lands on a li1 track point where a block's router can drop its access mcon and met1
  pad; those pads are reserved and every net is routed again around them. Wiring keeps half a
  spacing from the cell's sides and a li1 spacing from an abutting kit cell's li1 rail along
  VPWR; a pass free of congestion that left two mcons of one net closer than ct.2 allows is
  negotiated again; notches within a net (li1 and met1) are filled until none is left.
- Two gates of one strip whose devices differ in width stand 475 nm apart (the wider diffusion
  stands a poly spacing back from the narrower gate and still reaches poly.7's 250 nm past its
  own: `template.D_WIDTH_STEP`).
- The generator refuses a layout with two nets closer than their layer's spacing, or two mcons
  closer than ct.2, before any tool runs; the sign-off harness is the judge.

Measured from GDS by `kanaryflop layout-metrics` (the same code for the kit's cells):

| cell | sites | devices | devices per um2 | li1 cover | met1 outside rails | met2 |
|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | 6 (was 9) | 12 | 0.80 (12 / 15.01 um2 = 0.799) | 21 % | 4.3 % | none |
| kanaryflop__or4_1 | 11 | 24 | 0.87 (was 0.55) | 20 % | 3.2 % | none |
| kanaryflop__or4_2 | 13 | 28 | 0.86 (was 0.55) | 20 % | 2.7 % | none |
| kanaryflop__razor_1 / _2 / _4 | 19 / 20 / 22 | 46 / 50 / 58 | 0.97 / 1.00 / 1.05 | 27-29 % | 7.7-8.7 % | none |
| kit o21ai_1 + 2 inv_1 (the latch's circuit) | 10 | 10 | 0.96 | | | |
| kit dfxtp_1 / or4_1 | 16 / 6 | 24 / 10 | 1.20 / 1.33 | 48 % / 52 % | 6 % / 0 | none |

Build time: `kanaryflop build` takes 0.3-0.6 s for the latch and the OR4s and about 1.5 s for a
Razor, routing and Magic's .mag included (one core each).

GDS is written with gdstk; `.mag` is read back from the GDS by Magic.

All families use pfet_01v8 (P:N 1.82); a balanced pfet_01v8_hvt (P:N 4.46) would need folds in
every stage. The characteriser still measures the kit's pair (pfet_01v8_hvt/nfet_01v8) beside
the specs' own, for comparison.

The smallest logic nfet drawn is 0.42 um (`MIN_DRAWN_NFET_W`): Magic extracts a 0.36 um nfet as
`sky130_fd_pr__special_nfet_01v8`, and 0.36 um has no model bin at L = 0.15 in the combined models.
The library invariant (no nfet under 0.36 um) is checked on every GDS.

A double-height cell has two VGND rails that are not joined inside the cell; both are pins of
VGND (LEF `SHAPE ABUTMENT`), joined by the block's power grid.

## Sign-off harness

`kanaryflop signoff [-j N] [cells]` runs, on the GDS only: Magic DRC (full style, flattened) of the
cell between tap cells and in an abutment array; the kit's KLayout deck (sky130A_mr.drc, feol, beol,
offgrid); Magic extraction and netgen LVS against the schematic; Magic extraction with C and R+C
parasitics simulated in ngspice at tt and ss over every input vector; layout invariants; and a
KLayout XOR against every sky130_fd_sc_hd cell. Results: `reports/signoff/<cell>.json` and
`reports/signoff/summary.md`. A cell passes only when each of the six checks gave exactly one
result and every one passed (`harness.verdict`): a check that raised, is missing or was not run
is a failure.

### Verdicts that cannot pass a wrong cell or a wrong block (issue 32)

Every verdict reads its tool's whole answer and fails on anything it cannot account for: a
missing, empty or truncated report, a line it cannot parse, a missing section, a non-zero exit,
a missing tool or model. None defaults to 0 or "match". Each gate has tests that delete, cut or
garble its input (tests/test_signoff_gates.py, tests/test_lvs_verdict.py,
tests/test_block_verdicts.py, tests/test_block_spec.py).

- **LVS** (`kanaryflop/verify/lvs.py`; the block's block/lvs.py calls the same parser). A match
  only when netgen's final result says the circuits match uniquely (once), no property error is
  reported, the top cell's own pin lists are equivalent (the last cell pair compared, named on
  both sides, its device and net counts equal), every line of the report is accounted for and
  the log ends with "LVS Done."; the reference .subckt's port order must be the declared one
  (`Topology.ports`; the Verilog model's and the LEF's orders come from the same lists, and
  tests/test_cdl.py checks all three views per cell), because netgen pairs the top cell's pins by
  name and would not see two swapped. The block's top may not be "altered to match" either.
  The kit's netgen setup compares W and L within 1 % (read from sky130A_setup.tcl, not
  written here); netgen 1.5.321 fails a property when |a - b| over their mean exceeds it
  (or4_1, device MNA, layout W 0.42 um: 0.42422 passed, 0.42423 failed; 0.41583 passed, 0.41582
  failed). tests/test_lvs_damaged.py damages the CDL of one cell of each family built
  (or4_1: MNX0b, merged by netgen with MNX0t, so the group's total is moved; errlatch_1:
  MNINVERR; razor_1: MPQ), the layout unchanged: W and L just past the tolerance above and below
  each fail LVS by a property error alone (the topology still matches uniquely), the same just
  inside pass, and two ports swapped in the .SUBCKT line fail. The verdict before issue 32,
  applied to the netgen reports of those 15 runs, accepted every one. `lib/kanaryflop.cdl` is compared with the CDL rendered from
  the cells byte for byte (tests/test_cdl.py).
- **Magic DRC** refuses a top cell the GDS does not hold or that has no shapes: gdstk reads the
  file first (`common.layout_cell`), then Magic's own answer must agree (the cell exists before
  `load`, the log never says it created a new one, the flattened cell has paint within gdstk's
  box). Its report is read line by line: one CELL and STYLE line (drc(full)), each RULE with
  exactly its count of BOX lines, one TOTAL equal to their sum. Before, a name the GDS did not
  hold gave an empty cell and 0 errors.
- **KLayout DRC**: the deck reads its top cell as `$top_cell`; it was given `topcell`, which it
  never read, so it checked the file's own top cell (the same cell in every layout the harness
  and the block check, each with one top). The lyrdb must parse whole, be the kit deck's report
  on that top cell, list a rule of each enabled section, and every item must name a listed rule.
- **Extracted simulation, invariants, XOR**: every ngspice measurement exactly once and the run
  complete; the invariants pass only with all five measured; the XOR fails when it reads no kit
  cell; each refuses a GDS that is missing, cut or lacks the cell.
- **The block** (block/flow.py `verdict()`, one term per check, each tested alone and just past
  its limit): OpenSTA's violators of every check type are counted in Python (block/sta.py) from
  `report_check_types -violators -format end`, every line understood (before, block/sta.tcl
  counted a line only if it ended in a negative number, and OpenSTA ends them with
  "(VIOLATED)": three planted violations counted 0). tests/test_block_verdicts.py plants one
  violation of each kind (setup, hold, recovery, removal, pulse width in the SDC and in the
  Liberty, max slew, max capacitance, max fanout) at one corner of a small netlist, the other
  corners clean, and each fails its term. The sign-off STA now times the clock as built
  (`set_propagated_clock`: it was ideal); OpenSTA 3.1.0 reports no pulse-width check while the
  Razor's clock-to-clock multicycle is set, so sta.tcl writes the pulse-width report last without
  it and the flow requires every Razor CLK, high and low, in it; a driver the SPEF leaves out
  fails (`routed_spef_annotated`). The router's DRC count must equal its log's last "Number of
  violations". The gate-level simulation annotates the SDF's interconnect delays
  (`-ginterconnect`: without it all 149 INTERCONNECT entries failed to annotate and the run
  still passed); iverilog's and vvp's exit codes and every output line are judged, the two
  expected SDF messages listed with their reasons.
- **The block's SDC against block/spec.yaml** (block/spec.py): OpenSTA reads block/kf_block.sdc
  on a structural netlist of the block (following its `source` of lib/orfs/kanaryflop.sdc) and
  writes it back (`write_sdc`); the spec is written as SDC and read back the same way; the two
  written forms are compared command by command, and a command or option the comparison does not
  model, any message of OpenSTA's, or a missing written SDC raises. The Razor's multicycle
  (setup 2, from the clock's rise through every Razor's D to its fall) is in the spec and
  compared whole.
- **Balance, measure, ERR valid**: a Liberty that lost an edge, a transition table, an arc or a
  drive fails `kanaryflop balance` at any corner; `measure` refuses to give figures without the
  tolerance; `err_valid.stated()` reads a stored figure only under the key of its inputs as they
  are now (window, extracted netlist, code, models), for every cell and corner.

## Balance and comparison

`kanaryflop balance` (part of `make`) reads the Liberty files and states, per cell and output,
the rise/fall mismatch |rise - fall| / mean at the middle table point (middle slew, middle
load; the load axis scales with drive), and per family the spread of CLK->Q (mean of rise and
fall) across drives at those drive-scaled loads: reports/balance.md, one line of each
datasheet, and tests/test_balance_liberty.py, which holds every library cell to the committed
10 % at tt and shows that a scaled delay table or a slower X2 is caught. At tt:

| cell | output (arc) | mismatch |
|---|---|---|
| or4_1 / or4_2 | X (worst input) | 8.0 % / 4.9 % |
| razor_1 / razor_2 / razor_4 | Q (CLK) | 0.8 % / 0.1 % / 4.4 % |
| razor_1 / razor_2 / razor_4 | ERR (D) | 1.5 % / 4.2 % / 7.2 % |
| errlatch_1 | ERR (E rise vs CLR_B fall) | 9.7 % |
| Razor CLK->Q across drives | X1 368 ps, X2 389 ps, X4 385 ps | 5.6 % (ss 6.9 %, ff 4.3 %) |

The Razor needed more than the measured P:N. On its dense layout with every stage at P:N 1.82,
the extracted X1's CLK->Q rose 17 % later than it fell: Q rises only after ck (two inverters
after CLK) opens the slave's nfets, where it falls as soon as ckb (one inverter) opens its
pfets. The CK inverter's pfet, the Q inverter's and the AOI22's pfets (1.26x: 970 nm, the pfet
row's widest) and the slave input CI3's nfets (1.24x) are widened (`razor.BOOST`). In the X2 and
X4 the Q inverter's fingers load s: the X4's CLK->Q came out 22 % later than the X1's, so the
X4 also draws CI3 and the clock inverters at the rows' widest devices and the Q inverter's
nfets 1.24x, as the X2 does (`razor.BOOST_DRIVE`). ss and ff are reported beside tt (every
Razor output within 10 % at all three corners); the cells are sized at tt.

`kanaryflop measure` measures rise/fall delays on the R+C extracted netlist and compares with the
kit's cells extracted the same way: `reports/compare.md`. The same cells sized with the textbook
stack factor n are built and measured by a patched copy of the package (`make naive-stack`, see
Balance and stack factor above): at 1.8 V they do not break the committed tolerance.

## Views

`kanaryflop views` writes, from the built cells and the project's own ngspice runs (R+C extracted
netlists), `lib/kanaryflop.lef` (the `kanaryflop_dh` SITE, 0.46 x 5.44, and every MACRO with its
li1 pins, met1 rails and OBS read from the GDS), `lib/kanaryflop.cdl` (the schematics LVS uses),
`lib/kanaryflop__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib` (NLDM 7x7 delay/transition,
internal power, leakage per state, pin capacitance) and `lib/kanaryflop.v` (behavioural models
with specify paths from the tt Liberty), and `lib/libchar/<corner>.json`, the characterisation
those three Liberty files and the models are rendered from (below). `kanaryflop views --check`
regenerates and compares with the committed files. `kanaryflop datasheet` writes one PDF page per cell into build/datasheets/.

### Timing views in detail

Every Liberty number comes from the project's own ngspice runs on each cell's R+C extracted
layout with the kit's per-corner models. Each corner is one ngspice session: every (arc, slew,
load) point is its own instance in one deck; corners run in parallel (`-j`). Tables are 7 input
slews (0.01-1.5 ns) by 5 loads (0.5 fF-0.13 pF times the drive): delay is near-linear in load
(4 of 7 load points interpolated the other three within 4.6 %), not in slew. Internal power is
energy in pJ; leakage per input state from the DC operating point; pin capacitance rise/fall from
charge over VDD.

Every corner's result is keyed by all it depends on (`libchar.run.cache_key`): each cell's
extracted netlist (canonical, re-extracted from the freshly built GDS), name, area, function and
pins, the code that computes it (kanaryflop/libchar, tech, schematic), the kit's model text of
the corner (its `.lib` section with every include expanded), the axes and the corner. `kanaryflop
views` commits it as `lib/libchar/<corner>.json` beside the Liberty (the run's own timings left
out), and a stored result (build/libchar/ or lib/libchar/) whose key is the current inputs' is
used instead of simulating: `make` on a clean clone of an unchanged library renders the Liberty
from it; any changed input re-simulates the corner (`KANARYFLOP_NOCACHE=1` forces it).
The tests never characterise the whole library: they read the committed database through
`libchar.run.stored`, which fails by name when its key is not the current inputs' ("run `make
views` and commit lib/"; tests/test_liberty.py::test_a_stale_database_is_refused: one extracted
capacitor 1 % larger changes the key), render every timing view from it and compare with lib/
digit for digit, and re-simulate one cell of every family at tt from scratch with one ngspice
process (the database was written with one per core): its Liberty groups must be the committed
ones and its numbers the database's to the last bit (they are: or4_1, razor_1, errlatch_1; 958
simulations, 241 s on one core). A full cold characterisation of the six cells at tt, ss and ff
takes 416 s on 6 cores (6676 simulations).
`kanaryflop bench-liberty`: 984 instances, 136 s on 2 cores for both OR4s at three corners
(22.6 s wall per cell per corner). `kanaryflop check-liberty`: OpenSTA reads every file with no
warning, `report_checks` on tests/cases/sta_or4.v, one seeded off-grid point per cell re-simulated
within 10 % of the interpolated table (worst 2.0 %), Verilog against the Liberty function on every
vector. Files are reproducible digit for digit from a clean build: Magic writes one layout's
parasitics in a different order from run to run (and a capacitor's two nodes either way round,
and sums a few capacitances in another order: 0.15859 fF in one run, 0.1586 fF in the next), and
ngspice's matrix follows the element order, so two builds of the same GDS once gave Liberty files
that differed in the 4th digit on the Razor arcs (and a 2-core CI run failed its
committed-equals-regenerated test on it). `pex_sim.canonical_netlist` now sorts every extracted
netlist (R and C nodes sorted, elements sorted and renumbered, capacitances to 0.1 aF):
tests/test_extraction_order.py.

The sticky error latch is written as a D latch whose enable and data express the set and the
clear: `latch ("IQ", "IQN") { enable : "E | !CLR_B"; data_in : "CLR_B"; }` (CLR_B low opens it
onto 0 whatever E does: clear dominates; E high with CLR_B high opens it onto 1; else it holds),
`ERR : IQ`, arcs of timing_type `preset` and `clear`, `min_pulse_width` on E (high) and CLR_B
(low), and recovery/removal of CLR_B against E *falling* (E is a level: E rising near the
release sets ERR either way; the race that matters is E falling while CLR_B releases). It has its
own ngspice session per corner (~130 s), so the OR4 decks and their numbers stay as they were.
Until issue 17 the group had only `preset`, `clear` and `clear_preset_var1/2`: legal Liberty
that OpenSTA reads, but Yosys stops on it ("Latch cell ... has no data_in and/or enable
attribute"), and OpenROAD-flow-scripts' synthesis reads every Liberty with `read_liberty -wb`.
OpenSTA builds the same cell, arcs and paths from both forms (its arcs come from the timing
groups; neither form makes E or CLR_B a clock or a latch enable, and the latch is in no
`all_registers` list), so the ERR network is timed as before: a path from a Razor's falling
CLK through ERR, the OR4 tree and E goes on through the preset arc to whatever samples the
latch's ERR, and only with `set sta_preset_clear_arcs_enabled 1` (tests/cases/sta_errlatch.sdc):
a design using the latch needs that line; E is no endpoint of its own, and CLR_B's
recovery/removal against E is checked only where a clock reaches E. tests/test_errlatch_forms.py
puts the old group (the writer's `set_clear_latch(..., "preset_clear")`) in place of the new one
in each committed file and checks: the same next state over every (state, E, CLR_B); Yosys
refuses the old text and reads the new one, plainly and as the flow does, and the latch it builds
is proven equivalent to lib/kanaryflop.v's model (Yosys temporal induction; a latch with the set
dominating fails it); OpenSTA's reports are identical. Simulate lib/kanaryflop.v, not a model
built from the Liberty: the netlist Yosys writes for the D latch races in an event-driven
simulator where CLR_B rises with E low (its enable closes on the edge that raises its data; Icarus
stores 1).

Sequential characterisation (kanaryflop/libchar/sequential.py, constraint.py): CLK->Q tables;
the Razor's ERR, whose compare is gated by the clock (issue 16: ERR = !CLK & (Q ^ S), held low
while CLK is high), as `falling_edge` CLK->ERR (rise only: the flag, with its internal energy)
and `rising_edge` CLK->ERR (fall only: the clear), no D->ERR arc (the probe refuses a cell whose
ERR rises above 10 % of VDD while CLK is high); setup/hold against both clock edges (the
window's end as a CLK->ERR pushout) and CLK's pulse widths; written as an `ff` group plus a
`latch` group (the shadow latch), Q = IQ, ERR = `(IQ ^ IS) & !CLK`, which OpenSTA and yosys
(`read_liberty -lib`) accept without warning. `kanaryflop bench-liberty --schematic --liberty
DIR` characterises on the schematic netlists (never into lib/). Every constraint point is a search (10 %
pushout to the 50 % point and to full swing; regula falsi/bisection to 1 ps (3 ps until the two cycles below), guided by the
table's inner points and by the X1 for the X2 and X4), each in its own interactive ngspice
session; the Liberty states the passing end 3 ps beyond (2 ps until the two cycles), rounded up at its 4th digit
(`constraint.table_value`, `GUARD`): a latch's decision moves with the time since the clock's
previous edge, which no single stimulus fixes (measured on the X1 at tt, hold_falling with D
falling: -76.5 ps after a 6 ns high phase, -75.5 ps after 1 ns, -75.0 ps after 0.5 ns; the
independent bench placed it 1.08 ps past the value a 0.1 ps guard had stated). A stated value
is so never optimistic by that history and at most 4 ps pessimistic (plus its rounding). The
guard also covers the simulator's time steps: on the sticky latch at tt removal_falling moved by
up to 0.2 ps and recovery_falling by up to 1.7 ps between maximum steps of 100, 20, 10 and 5 ps,
and the independent bench (2 ps steps) put removal's decision 2.1-2.2 ps after the search's
passing end at two points; 3 ps cover these.

Since issue 31 every constraint point is checked from every hidden state (`constraint.STATES`):
Q_prev and S_prev, what the flip-flop and the shadow latch held before the cycle under test, set
by the reset cycle (D = Q_prev when CLK rises, S_prev while it is high, then the check's own
level once it is low); the table states the worst. The principal state is searched; each other
state is simulated at the point's worst result so far and searched on only where it fails there.
The states matter: on the R+C X1 at tt (0.01 ns slews) hold_falling with D rising is 75 ps from
Q_prev = S_prev = 0 but 87 ps with S_prev = 1 (the issue's independent bench saw ERR flag at
81 ps against the 75 ps stated), and setup_falling with D falling 112 ps from Q_prev = S_prev = 1
but 137 ps with S_prev = 0. Every search moves D once, from `old` to `new`, at its constrained
transition, and `rise_constraint` is D rising there: hold_rising's tables had been filed under
the direction of an early move of D and were exchanged (issue 31). A steady state (Q already
holds the value it must end at) is judged by Q never leaving full swing instead of a pushout.
Pulse widths are searched from 0 with edges at the slope of the slew's full ramp, a pulse below
the ramp a triangle that stops short of VDD (`constraint.pulse_shape`), for D = 1 and 0 and
every state where something must change; until issue 31 the search started at the ramp and
every table stated 0.8334 and 2.5 ns at the 0.5 and 1.5 ns slews (the sticky latch's E and
CLR_B as well). The database keeps the worst state of every point (`worst_state`).

Axes: setup/hold and recovery/removal over the kit's three slews per pin (0.01, 0.5, 1.5 ns;
`constraint.slews`); pulse widths over ten (`constraint.PULSE_SLEWS`: 0.01, 0.025, 0.055, 0.1,
0.17, 0.29, 0.5, 0.8, 1.15, 1.5 ns). A pulse narrower than its ramp is a triangle, so the width
a cell needs grows about as the square root of the slew, and an STA tool interpolates linearly
between table points: with the three points the independent bench found the error latch's E and
CLR_B pulse widths 26 and 29 ps short (optimistic) at 0.255 ns, the Razors' CLK low pulse 5 ps
(`python tests/cbench.py --cells <the four> --corners tt --points off`, the midpoint of the first
two slews, against a676516's Liberty); the ten points keep the interpolation within 1.9 ps of
320 ps x sqrt(slew), inside the 3 ps guard. The setup/hold tables stay at three: at the same
midpoint their interpolation was 1.2-3.8 ps optimistic (hold_rising and hold_falling with D
falling) and up to 18.5 ps pessimistic (setup_falling with D falling); a denser grid there costs
about 2.8 times the searches (not met: reports/not_met.md).

Every state is checked after two cycles (`constraint.CYCLES`): the long one above (the reset
cycle's CLK falls 2.5-7.5 ns before the edge under test) and a short one, the same reset cycle
moved later so that D's last preparation edge comes `SHORT_GAP` (tt 0.4 ns, ss 0.8, ff 0.32)
before the check's first edge (CLK's edge under test, or D's step where that starts earlier) and
CLK's reset edge 0.5 ns before that; it moves with the offset, as the independent bench's own
preparation does. The boundary moves with the previous cycle's closeness: measured with the
characteriser's own search at 1 ps on the R+C X1 at tt, hold_rising with D falling (CLK 0.01 /
D 0.5 ns) -76.95 ps with CLK's previous fall 7.5 ns before the edge, -74.85 / -73.95 / -72.51 ps
at 3 / 2 / 1 ns, and the short cycle -73.10 ps (the bench: -73.37); at a 1.5 ns D slew the long
cycle was 5 ps below the bench, the short one within 0.1 ps (`/tmp` scripts driving
`constraint.plan` and `_solve` on one point; 100 ps vs 2 ps maximum step and trtol 0.1 vs 7 moved
these by at most 0.4 ps). `SHORT_GAP` is the shortest gap on the plateau where the preparation
has settled: razor_4 hold_rising with D rising (0.01 ns slews) -29.66 ps with a 0.3 ns gap but
-32.13 ps with 0.4 and 0.5 ns alike (the bench: -33.0 ps); the bench had found the same edge for
its own preparation (below). The table states the worst of both cycles; a state named `.../short`
in `worst_state` is the short cycle's. The short cycle's covers add about one simulation (two
for a pushout, its own reference) per state and point where the long cycle's result passes.
`kanaryflop views -j 8`: all six cells at three corners in 34.1 min at 8131e50 (ten pulse-width
slews: 2264 constraint searches, 7332 / 7601 / 7337 runs at tt / ss / ff; 244.8 CPU-min, beside
the constraint bench's runs at the lowest priority); 34.1 min on the 8-core machine, otherwise
idle, at 8372c2e (both cycles, 1 ps searches, the latch's two recovery/removal states: 1914
constraint searches and 5810 / 6028 / 5820 runs at tt / ss / ff; 262.7 CPU-min); 26.8 min with
`-j 7` beside other work at c9bfa06 (one cycle, 3 ps searches); about 4 min before issue 31.

Detection window (the Razor cells): D keeps the main
flip-flop's `setup_rising`/`hold_rising` against CLK; the window is a second pair against the
falling edge: `setup_falling` = the latest arrival the shadow latch still catches (the window's
end), `hold_falling` = the short-path constraint (earlier new data would flag a false error);
`min_pulse_width` high on CLK bounds its width. The Verilog carries the same `$setup`/`$hold` on
`negedge CLK` and `$width`.

### The independent constraint bench (issue 31)

`tests/cbench.py` judges the setup/hold, min_pulse_width and recovery/removal values that
lib/kanaryflop__*.lib state for the Razors (CLK, D, Q, ERR) and the sticky error latch (E, CLR_B,
ERR). It shares no deck-writing, stimulus or measurement code with kanaryflop/libchar: it takes
only the *path* of the cell's R+C netlist from `libchar.run.extracted`, reads the `.subckt` line
for the port order (Magic's trailing `**FLOATING` remarks stripped), and writes its own deck: the
kit's full model library (`.lib "<tech.NGSPICE_LIB>" <corner>`), `.temp` and VDD of the corner
(`tech.CORNER_TEMPS`, `CORNER_VDD`), VPB on VPWR and VNB on VGND, `.option gmin=1e-15 klu
reltol=1e-4`, 0.5 fF on every output (the Liberty's constraint load, its smallest table load).
One interactive ngspice per (cell, corner) and worker (`ngspice -p`, about 20 s to parse the
models, once): each run `alter`s the PWL sources, `tran 1p <end> 0 2p`, `wrdata`s the pins and
`destroy`s the plot; the waveforms are measured in Python (linear interpolation between time
points). A razor_1 run at tt takes about 1.4 s, an errlatch_1 run 0.15 s. The Liberty is read
with `views.liberty.parse`; an off-grid slew point is interpolated bilinearly, as an STA tool
does.

Edges: a slew s (20-80 %) is a linear 0-100 % ramp of s / 0.6; a time *at* an edge is its 50 %
point; index_1 is the related pin's slew, index_2 the constrained pin's, a pulse width's index_1
the pin's own. Signs as Liberty's: setup is how long before the related edge the constrained pin
may change at the latest, hold and removal how long after it at the earliest, a pulse width is
50 %-50 %; `rise_constraint` is the constrained pin rising (min_pulse_width: the high pulse,
`fall_constraint` the low one).

Hidden states. The Razor's are Q_prev and S_prev, what the flip-flop and the shadow latch hold
before the cycle under test, set by a preparation cycle (20 ps ramps; k = 1 at tt, 2 at ss, 0.8
at ff): CLK rises at 0.1 ns with D = Q_prev, 0.4k later D moves to S_prev (CLK high: the shadow
takes it), 0.4k later CLK falls, 0.4k later D moves to the check's starting level. Every run
checks, just before the check's first CLK edge, that Q is at Q_prev and ERR at Q_prev xor S_prev
(within 10 % of VDD; mpw low also before its pulse): a run that misses its state is an error. All
four (Q_prev, S_prev) for every D check, each D direction its own table; for the pulse widths the
four states times D = 0 and 1. The latch's is ERR's stored value where the check can see it
(E's pulse: ERR = 0; CLR_B's pulse: ERR = 1; recovery and removal: ERR set by E and cleared with
E high, or cleared before E rises). The preparation must be slower than CLK->Q: with 0.3 ns
between its edges at tt a stack node of razor_1's master (a_306_342, between two off
transistors) was left at 0.92 V instead of 2.04 V, and hold_rising (D falling) from Q_prev = 1,
S_prev = 0 moved from 40 to 26 ps, setup_rising (D falling) from 73 to 86 ps; at 0.4, 0.6 and
1.0 ns the results are identical. The check's own events follow as soon as they can: a D change
at least 0.3k after the preparation, CLK at least 0.4k after the D level it must capture, and
for the falling-edge checks 1.0k of high phase after CLK's rising ramp before D's change or the
falling edge. The high phase is a condition of its own: hold_falling (D falling, razor_1 tt,
Q_prev = S_prev = 0) is -75.7 ps after a 1 ns high phase, -76.5 ps after 2.5 ns and -76.8 ps
after 5 ns; setup_falling (D falling, Q_prev = 1, S_prev = 0) 131.9, 132.5 and 133.1 ps after
0.6, 1.0 and 2.5 ns. So every stored state is run after two histories, a hidden state of its
own: the short one above, and a long one in which the check's events start 5 ns later (CLK low
and D steady 5 ns longer before a rising-edge check or a high pulse), a falling-edge check's
high phase and a low pulse's high phase last 5 ns longer, and the latch is held cleared with E
high 5 ns longer (5 ns at every corner; the characteriser's long cycle has a 6 ns high phase).
The long history's states are labelled `/long` (`Q1S0/long`). A run ends 0.8k after the last
ramp (mpw low: 1.3k after the pulse).

Criteria, each the boundary offset tau where the behaviour changes (v: the value D moves to;
10 % is of VDD):

| Liberty check | experiment | passes when |
|---|---|---|
| setup_rising | D moves to v at tE - tau, CLK rises at tE | Q ends within 10 % of v; if Q had to change, its delay from tE to its last 50 % crossing and to its last crossing into full swing (within 10 % of v) are each at most 10 % longer than the reference's (D at v since the preparation, CLK rising >= 1 ns after D's ramp); if Q_prev = v, Q stays within 10 % of v from CLK's ramp on |
| hold_rising | D at c = not v through the edge, moves to v at tE + tau (rise: D rising, c = 0) | Q ends at c, the same pushout (reference: D not moving in the run) or no-glitch |
| setup_falling | D = not v captured at the rising edge, moves to v at tF - tau | ERR ends within 10 % of VDD; its delays from CLK's falling 50 % point to its last 50 % and full-swing crossings at most 10 % longer than with D moving early in the high phase (>= 1 ns before CLK falls) |
| hold_falling | D = not v through the high phase, moves to v at tF + tau | ERR never rises above 10 % from tF to the run's end (0.8k after D's ramp: ERR settles within 0.56 ns at tt) |
| min_pulse_width rise (CLK) | D at v >= 1 ns before; CLK low, a high pulse of width w (a triangle below the ramp), low again | Q ends at v, never leaves full swing if Q_prev = v, and ERR never rises above 10 % after the pulse's falling 50 % point |
| min_pulse_width fall (CLK) | CLK rises with D = not v (Q = not v), D moves to v while CLK is high (the shadow takes it: ERR flags when CLK falls), a low pulse of width w | Q ends at v and ERR is below 10 % from 1.0k after the pulse's rising ramp to the end |
| min_pulse_width rise (E) | ERR = 0, CLR_B high, an E pulse of width w | ERR ends above 90 % and never leaves full swing once there |
| min_pulse_width fall (CLR_B) | ERR = 1, E low, a CLR_B low pulse of width w | ERR never rises above 10 % after the pulse's rising 50 % point and ends below it |
| recovery_falling rise (CLR_B vs E) | E high while CLR_B low (held clear); CLR_B releases tau before E falls | ERR ends above 90 %, its delays from the release (50 %) at most 10 % longer than with the release >= 1 ns before E's ramp |
| removal_falling rise | CLR_B releases tau after E falls | ERR never rises above 10 % from the held clear to the end |

"Never rises above 10 %" lets a level that was high at the start of the window come down: ERR
may never be more than 10 % of VDD above its lowest value since then nor above 10 % when it ends
(after a narrow CLK pulse ERR from the previous cycle is still clearing).

Verdict, per entry (cell, corner, table, slew point): L is the Liberty's value there, q its
4-significant-digit quantum (the largest of the table values it is interpolated from), tol = 4 ps
(one search step of the characteriser: its final 1 ps bracket and the 3 ps it states beyond the
bracket's passing end; 5 ps while the characteriser closed to 3 ps with a 2 ps guard) + q. Each state's boundary is bisected to
1 ps from L (then L - tol if L passes), the bracket widened by 20 ps, doubling, where it does not
hold it (pulse widths down to 1 ps, not floored at the ramp); B is the worst (largest) state's
least passing offset. The entry agrees when (a) every state passes at L (never optimistic) and
(b) the worst state fails at L - tol (L - B < tol: not more than one step pessimistic). A missing
table, a netlist or Liberty that cannot be read, an ngspice error line, a waveform line that does
not parse, a run that stops short, a preparation that misses its state or a reference run that
fails raises (`cbench.BenchError`): never a pass. The CI's quick form (`judge_quick`) simulates
every state at L and then states at L - tol until one fails: the same verdict with fewer runs.

`python tests/cbench.py --cells ... --corners tt ss ff --points first|all|off [--seeded]
[--histories short long] --jobs N --out reports/constraint_bench` writes a line per entry (L, each
state's boundary, the worst, L - B, the verdict; the command, the commit and the Liberty's sha256)
to reports/constraint_bench.md and .json; `make constraint-bench` runs every table's first point
of the four cells at tt, ss and ff. `--histories long` runs the long history's states only: a
partial report, whose verdicts are not the entries' until `python tests/cbench.py --merge A.json
B.json --out ...` joins it with the short history's (each entry's states from one part, the
verdict taken again from each state's runs at L and its bracket, against lib/'s Liberty as it is
now: every entry's L must be the value its parts judged). tests/test_constraint_bench.py (CI): 64 seeded entries (random.Random(31), written in the
file): every table of every Razor and of the latch at tt at its first point, one off-grid point
per table (on one Razor, the cells spread over the tables), one entry per kind at ss and ff; three
damaged copies of the tt Liberty it must catch (a table doubled, rise and fall exchanged, the
least state's boundary written where the worst's belongs); and the verdict's, the Liberty
reading's, the stimulus's, the histories', the merge's and the waveform reading's logic without
simulation. CI judges the seeded entries after the short history only: a run after the long one
costs about three times as much (5 ns more at the 2 ps largest step, which the boundaries need:
at 10 ps razor_1's boundaries at tt moved up to 0.6 ps, at 25 ps up to 2.2 ps: a script driving
`cbench.StateEval` on setup_falling and hold_rising with D falling, both histories), and with both histories the seeded tests took
54 CPU-minutes where they take 17 (pytest -n 6 on 6 busy cores); reports/not_met.md says so.

Results. reports/constraint_bench.md: every table's first point (0.01 ns slews) of the four
cells at tt, ss and ff, after both histories, against the ten-pulse-slew Liberty (5a8adcd),
joined with `--merge` from three runs: the short history's states of the setup/hold and
recovery/removal entries from ac5bbe9's run (against a676516's Liberty, whose tables there are the
same value for value), their long history's states (`--histories long --jobs 5` at 8131e50,
10:50-13:20 at the lowest priority beside the characterisation; its report rebuilt from its log's
per-state brackets, as the run refused to write one once lib/ changed under it), and the pulse
widths after both histories against the new Liberty (`--timing-types min_pulse_width`, run as
`cbench.bench` on those entries from a /tmp driver, 4 jobs): 99 of 102 agree. Disagreeing
(rows of reports/not_met.md): razor_4 ss setup_falling with D rising and with D falling, each
1.25 ps optimistic after the long history (Q0S0/long 131.35 against 130.1 ps, Q1S0/long 299.15
against 297.9 ps): at ss the bench's long high phase is 7 ns and the characteriser's 6 ns, and
setup_falling still grows there; razor_2 ss setup_falling with D rising 8.5 ps pessimistic (cause
not found). The long history mended the first points that were pessimistic after the short one
(razor_1 setup_falling with D falling at tt, ss and ff; razor_2 ss min_pulse_width low; the latch's
ss recovery). reports/constraint_bench_tt_all.md: every point of the latch's tables at tt after
both histories (`python tests/cbench.py --cells kanaryflop__errlatch_1 --corners tt --points all
--jobs 2` at 337b898, 10 min): 34 of 38 agree, every pulse width among them at its ten slews
(L - B 2.6-3.6 ps); recovery at the slower slews 4.1-8.5 ps pessimistic (the long history moved
it 1.2 ps only), and at 1.5/1.5 ns the bench's own run fails ("timestep too small", both states:
an error, never a pass). reports/constraint_bench_off_tt.md: the setup/hold and recovery/removal
tables at the midpoint of their first two slews (0.255 ns on both axes, interpolated) at tt
(`--points off` at c05c2c3, short history only; 26 entries): 4 agree, 7 optimistic by 1.2-3.8 ps
(hold_rising with D rising on all three Razors and razor_4's with D falling; hold_falling with D
falling on all three), 15 pessimistic by up to 24.1 ps (the latch's removal; the Razors'
setup_falling with D falling 16.6-18.5 ps): three
slews per axis are too few for bilinear interpolation to stay within one step. The Razors' points
beyond the first are not re-run against this Liberty (not-met counts them unchecked).
CI's seeded entries against the ten-slew Liberty (`pytest tests/test_constraint_bench.py -n 2`,
short history): the latch's E and CLR_B pulse widths off-grid (0.164 and 0.103 ns; were 27 and
19 ps optimistic) and razor_1's CLK high width (0.064 ns) now agree; razor_4's CLK low width at
0.391 ns is 1.25 ps optimistic (376.21 ps interpolated before, 378.82 now, Q1S1D1 needs 380.07);
razor_4 ff's first CLK low width is 0.1 ps past one step pessimistic (its search ended 0.1 ps
higher, within its bracket): 14 listed misses (tests/cases/constraint_bench_misses.tsv).
The Liberty as committed before issue 31's fix (351b910), razor_1 and errlatch_1 at tt: 7 of 14
disagreed: min_pulse_width high 58.8 ps and low 45.0 ps optimistic (D = 0, where Q must fall, was
never searched), hold_rising 65 ps pessimistic (rise) and 66 ps optimistic (fall: the exchanged
tables), setup_falling fall 18.8 ps and hold_falling rise 11.9 ps optimistic (states other than
Q_prev = S_prev = 0), hold_falling fall 0.6 ps optimistic. tests/test_constraint_bench.py with
`-n 2` on 2 cores: 10.0 min wall, 12.6 CPU-min of seeded and damaged-copy tests.

### Liberty and dont_use

Every cell is `dont_use : true`. The library's cells are placed by the user, by name; no tool
should choose or swap them, and without it, in OpenROAD-flow-scripts on sky130hd, ABC maps ordinary
logic onto the library's OR4 and the resizer swaps cells of one footprint (razor_1 -> razor_2).
The attribute holds in every step that picks cells (dfflibmap and ABC read it from the Liberty,
as the flow has no dont-use step of its own; OpenROAD's resizer, floorplan repair_timing and CTS
read it too), and explicit instances stay and are timed as any other. The alternatives leave
holes: the flow's DONT_USE_CELLS is not applied in floorplan's repair_timing and each user would
have to set it; dont_touch is per instance, has no flow variable, and on the Razors (clock sinks)
stops CTS (ODB-0370). tests/test_dont_use.py: every cell marked; the flow's synthesis steps map
tests/cases/synth_or_ff.v onto kit cells only (onto the library's OR4 from a copy without the
attribute); dfflibmap leaves a D flip-flop unmapped rather than take a Razor; OpenROAD reads every
cell as dont_use.
