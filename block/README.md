# block/: a routed block of the library's cells (issues 7, 17)

`make block` runs `python -m block.flow`, from source, into `build/block/` (git-ignored), and writes
the short report `reports/block.md`; `tests/test_block.py` reads `build/block/report.json` (and runs
the flow when the report is older than its sources).

The block goes through OpenROAD-flow-scripts as a user's design would: the sky130hd platform's
own flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk`: Yosys, the platform's
tapcell.tcl and pdn.tcl, placement, CTS, the resizer with hold repair, routing), the library
added by its shipped fragment `lib/orfs/config.mk` (README: "The library in
OpenROAD-flow-scripts"), nothing else changed.

| file | what |
|---|---|
| spec.yaml | the one place for the block's constraints: clock, I/O delays, derates, design-rule limits, the flow's settings, the sign-off corners and their RC rules |
| spec.py | compares spec.yaml with kf_block.sdc (and the fragment it sources, lib/orfs/kanaryflop.sdc), config.mk and the sign-off corners; refuses an SDC command it does not model (tests/test_block_spec.py) |
| kf_block.sdc | the constraints, read by every stage of the flow and by the sign-off STA; sources lib/orfs/kanaryflop.sdc for the Razor's checks |
| config.mk | the ORFS design config: includes lib/orfs/config.mk |
| views.py | the library as the block sees it: every MACRO of `lib/kanaryflop.lef` that also has Liberty (tt/ss/ff), Verilog and CDL views; function and drive from `kanaryflop.library` |
| netlist.py | the block's RTL `kf_block`, generated from that cell list: library cells instantiated, logic behavioural |
| routed.tcl | from the flow's final database: routed netlists, one SPEF per corner (the kit's OpenRCX rules), area figures |
| rails.tcl | rail polarity of every instance, read from the routed database |
| sta.tcl | OpenSTA at tt, ss, ff (kit Liberty + library Liberty of the corner, that corner's SPEF, the clock propagated); the tt run writes the SDF |
| sta.py | runs sta.tcl at one corner and reads all it writes: every violator of every check type, OpenSTA's pulse-width checks, the SPEF's annotation, the Liberty's pulse-width tables against the clock's phases (tests/test_block_verdicts.py plants one violation of each kind) |
| gds.py | merged GDS: the flow's DEF + the kit GDS from $PDK_ROOT + `build/cells/*/*.gds` (KLayout LEF/DEF reader, kit layer map, no LEF geometry for any cell) |
| lvs.py | Magic extraction (`kanaryflop.verify.lvs.extract`) and netgen against the routed netlist (kit spice + library CDL) |
| sim.py | Icarus gate-level simulation of the routed netlist, kit timing models + `lib/kanaryflop.v`, SDF annotated (interconnect too); vvp's whole answer judged, its expected SDF messages listed with their reasons |
| flow.py | runs it all, times each step, writes `report.json` and `reports/block.md`; Magic and KLayout DRC are `kanaryflop.verify.drc_magic` / `drc_klayout` |

## The circuit

`kf_block`: 8 bits, 2 stages of Razor flip-flops (drives taken in turn: every drive in lib/ is
used); stage 1 samples `q[i] ^ q[i+1]` of stage 0; `q0..q7` are stage 1's Q. The 16 ERR outputs
go through a tree of the library's OR4 cells (first level drives in turn, the root the
strongest) whose root drives the sticky error latch's E directly, cleared by `clr_b`; its output
is `err`. No gate stands between them: a Razor's ERR is 0 while CLK is high (its compare is gated
by the clock, issue 16). A library family the generator has no wiring rule for stops it, so no
library cell is left out silently. The RTL holds no kit cell: synthesis maps the XORs, CTS builds
the clock tree, the resizer buffers and repairs hold.

Clock 10 ns, high 1.5 ns. The Razor's shadow latch is open while CLK is high: data launched at a
rising edge must not reach the next stage's D before that cycle's falling edge (else a false
error), and may arrive up to the next cycle's falling edge (a late arrival the Razor detects).
lib/orfs/kanaryflop.sdc says so with a multicycle of 2 on the falling-edge (setup_falling) checks
of Razor D pins from rising-edge launches, the default hold staying at the launch cycle's falling
edge; the flow's hold repair (at tt, with the spec's margin so that ff holds too) pads the paths.
OpenSTA (3.1.0) reports no pulse-width check at all while the Razor's multicycle (a
clock-to-clock exception with edges) is set, so sta.tcl writes OpenSTA's pulse-width report last,
without it, and the flow also reads the Liberty's min_pulse_width tables at each Razor's routed
CLK slew and compares them with the clock's phases.

## What the flow needed from the library (measured; shared/notes/openroad-double-height.md)

- The sticky latch's Liberty as a D latch (enable and data expressing set and clear): Yosys'
  `read_liberty` refuses a latch group with only preset and clear.
- `dont_use : true` on every library cell: ABC mapped ordinary logic onto the OR4, the resizer
  swapped Razor drives.
- The pdngen hooks (the double-height rows out while pdngen runs): without them the rail check
  finds double-height cells on wrong-net rails (tests/test_block.py runs the flow to placement
  without them).
- The clock hooks: the platform's `write_ref_sdc.tcl` re-creates the clock at a 50 % duty cycle in
  global routing; every later stage would time the Razor's falling-edge checks at 5 ns.
- Sign-off GDS from the kit in $PDK_ROOT: the platform's copy of the kit GDS is older, and its
  `clkdlybuf4s15_1` fails Magic's licon.8a in place (0.07 um of poly past a licon).
