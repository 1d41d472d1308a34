"""Cell characterisation for the Liberty and Verilog views.

Everything here comes from the project's own ngspice runs on each cell's R+C extracted netlist
(Magic, through :func:`kanaryflop.verify.pex_sim.extract`), with the kit's per-corner models
(``tech.NGSPICE_LIB``). The pieces, one small module per measurement (CharLib's tree):

* :mod:`.arcs`      what to measure, derived from the cell's Topology (combinational arcs now;
                    sequential kinds -- clock-to-Q, setup/hold, recovery/removal, min pulse
                    width -- plug in as further Arc kinds and probes);
* :mod:`.grid`      the table axes (input slew x output load, load scaled with drive) and
                    bilinear interpolation, the same arithmetic as a Liberty reader's;
* :mod:`.deck`      the probes' instances, planned in one deck per corner and run each on its
                    own (:mod:`.runner`: ``jobs`` ngspice runs at a time; :mod:`.models`: the
                    kit's corner cut to the devices in use, so a run loads in ~0.05 s);
* :mod:`.combinational` delay, transition and internal energy of an arc over the grid;
* :mod:`.capacitance`   input pin capacitance (rise/fall) and an input pin's hidden energy;
* :mod:`.leakage`       leakage power per input state;
* :mod:`.constraint`    setup/hold/pulse-width searches (one instance per point, guessed from
                    solved neighbours, closed to 1 ps at the passing end);
* :mod:`.run`       extraction, the per-corner runs (in parallel), the cache and the benchmark;
* :mod:`.interp`    the off-grid re-simulation check of the tables.
"""
