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

Both create `.venv` (Python 3.11) and install the package with its dependencies (laygo2, numpy,
pyyaml, matplotlib, gdstk, klayout, pytest). `make tools` checks the system tools and says which
is missing: magic, netgen, klayout, ngspice, openroad, sta, iverilog, and the SKY130 kit in
`$PDK_ROOT` (default /opt/pdk, `$PDK` sky130A). Generated layout (GDS, .mag), extraction output
and simulation files go to the git-ignored `build/`; small views go to `lib/`, short reports to
`reports/`.

The command line: `.venv/bin/kanaryflop --help` (`validate`, `characterise`,
`bench-characterise`, `build`, `views`, `signoff`, `measure`, `check-tools`).

## Status

| family | cells | generator | sign-off |
|---|---|---|---|
| error_or4 | kanaryflop__or4_1, kanaryflop__or4_2 | yes | see reports/signoff/summary.md |
| razor_ff, razor_ff_reset, transition_detector_ff, double_sampling_ff, canary_ff, sticky_error_latch | specs only | not yet | - |

`kanaryflop build` says which spec families have no generator yet.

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
  "simulations": <count>, "wall_s": <seconds> }
```

Models: the per-corner library `libs.tech/ngspice/sky130.lib.spice`. The combined library loads
faster, but its ss corner ran 12-17 % faster than the kit's own ss Liberty on the same extracted
cell, while the per-corner models tracked the kit's Liberty within about 5 %; the library is
compared with the kit's cells, so it uses the models that agree with the kit.

## Layout generator

- `kanaryflop/tech/sky130.py`: every process fact (layers, rules, frame, tool paths).
- `kanaryflop/tech/template.py`: the double-height template derived from those rules: device
  regions NB (bottom-row nfets), P (one pfet region across the shared VPWR rail), NT (top-row
  nfets), gate-contact bands B and T, met1 routing rows, with assertions on every derivation.
- `kanaryflop/layout/stick.py`: a family describes its layout as a stick plan (diffusion islands
  on source/drain columns, a contact band per gate column, pins); `realise` draws devices,
  contacts, li1 strips and the frame, and routes signal nets on met1 with
  `kanaryflop/layout/router.py` (a maze router that never crosses the VPWR rail).
- `kanaryflop/cells/<family>.py`: one generator per family, parameterised by drive, with the
  family's schematic (topology) written separately from its stick plan, so LVS compares two
  independent descriptions.
- GDS is written with gdstk; `.mag` is read back from the GDS by Magic.

laygo2 is a declared dependency, but its grid objects are not yet used: the template's grids are
plain integer nanometre grids in `tech/template.py`, and laygo2's GDS exporter is known to write
wrong output on these machines (shared notes), so all layout goes through gdstk.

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
`reports/signoff/summary.md`.

## Balance and comparison

`kanaryflop measure` measures rise/fall delays on the R+C extracted netlist and compares with the
kit's cells extracted the same way: `reports/compare.md`. `kanaryflop build --naive-stack` builds
the cells with the textbook stack factor n into `build/naive/`, and `kanaryflop measure --naive`
shows that it breaks the committed tolerance.
