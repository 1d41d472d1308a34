# block/: a routed block of the library's cells (issue 7)

`make block` runs `python -m block.flow`, from source, into `build/block/` (git-ignored), and writes
the short report `reports/block.md`; `tests/test_block.py` reads `build/block/report.json` (and runs
the flow when the report is older than its sources).

| file | what |
|---|---|
| views.py | the library as the block sees it: every MACRO of `lib/kanaryflop.lef` that also has Liberty (tt/ss/ff), Verilog and CDL views; function and drive from `kanaryflop.library` |
| netlist.py | the gate-level netlist `kf_block`, generated from that cell list |
| pnr.tcl | OpenROAD: floorplan, taps, power grid, placement, routing, DEF/ODB/Verilog/SPEF |
| rails.tcl | rail polarity of every instance, read from the routed database |
| sta.tcl, kf_block.sdc | OpenSTA at tt, ss, ff (kit Liberty + library Liberty of the same corner, routed SPEF); the tt run writes the SDF |
| gds.py | merged GDS: DEF routing + kit GDS + `build/cells/*/*.gds` (KLayout LEF/DEF reader, kit layer map, no LEF geometry for any cell) |
| lvs.py | Magic extraction (`kanaryflop.verify.lvs.extract`) and netgen against the routed netlist (kit spice + library CDL) |
| sim.py | Icarus gate-level simulation of the routed netlist, kit timing models + `lib/kanaryflop.v`, SDF annotated |
| flow.py | runs it all, times each step, writes `report.json` and `reports/block.md`; Magic and KLayout DRC are `kanaryflop.verify.drc_magic` / `drc_klayout` |

## The circuit

`kf_block`: 8 bits, 2 stages of Razor flip-flops (drives taken in turn: every drive in lib/ is
used). Stage 0 samples the inputs `d0..d7` through one kit delay cell each; stage 1 samples
`d[i] ^ d[i+1]` of stage 0 through 4 kit delay cells (`dlygate4sd3_1`); `q0..q7` are stage 1 through `buf_2`. The 16 ERR outputs go
through a tree of the library's OR4 cells (first level drives in turn, the root the strongest)
whose root drives the sticky error latch's E directly, cleared by `clr_b`; its output is `err`.
No gate stands between them: a Razor's ERR is 0 while CLK is high (its compare is gated by the
clock, issue 16; `kanaryflop sticky` wires a Razor's ERR straight to the latch over 200 random
cycles). The kit `and2b_1` gate with CLK low that stood there hid the old compare's glitch at the
rising edge. A library family the generator has no
wiring rule for stops it, so no library cell is left out silently.

Clock 10 ns, high 1.5 ns. The Razor's shadow latch is open while CLK is high: data launched at a
rising edge must not reach the next stage's D before that cycle's falling edge (else a false
error), and may arrive up to the next cycle's falling edge (a late arrival the Razor detects).
The SDC says so with a multicycle of 2 on the falling-edge (setup_falling) checks of Razor D pins
from rising-edge launches, the default hold staying at the launch cycle's falling edge; the
delay cells make that hold. OpenSTA reported no check for the Liberty's tabled
min_pulse_width, so the flow reads those tables at each Razor's routed CLK slew and compares
them with the clock's phases.

## Physical choices

- `initialize_floorplan -site unithd -additional_sites kanaryflop_dh`; core width a whole number
  of tap pitches, height a whole number of double-height rows.
- Taps: the kit's `tapvpwrvgnd_1` in columns every 27.6 um (60 sites), at the same x in every
  row. (`tapcell`'s checkerboard leaves 13.5 um between the taps of two neighbouring rows,
  narrower than a Razor cell, which spans both.) Every point of a row is within 13.8 um of a tap
  (LU.2/LU.3 allow 15 um).
- Power: met1 followpins, met4 straps over the tap columns, met5 straps. The double-height rows
  are taken out while pdngen runs and put back after (shared/notes/openroad-double-height.md);
  `rails.tcl` checks every instance's rail pins against the rails of their net (the test shows
  it finds the trap when the workaround is off: every double-height cell wrong). The rows come
  back in segments that keep 0.3 um clear of the met4 straps: the via stacks from met4 down to
  the met1 rails (via1/met2/via2/met3) would short the library cells' own met2 and via1.
- No resizer, no buffering, no CTS: the routed netlist is the generated one (the resizer removes
  custom cells). One thread; `detailed_route` stops after 10 iterations.

## State

See reports/block.md for the last run. What blocks a clean block today (measured in this
session, details in the session report): the library's LEF writes each signal pin's own met1 as
OBS and leaves the cells' met2/via1 out of OBS; with those fixed, `kanaryflop__errlatch_1` CLR_B and
`kanaryflop__razor_1` Q still have no legal mcon + met1 landing (met1 of other nets within
0.14 um of every landing spot).
