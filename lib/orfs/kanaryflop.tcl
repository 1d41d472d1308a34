# kanaryflop (PLATFORM_TCL, sourced by every stage before it reads the design): time the sticky
# error latch's preset (E -> ERR) and clear (CLR_B -> ERR) arcs, so the ERR network -- Razor ERR,
# the OR4 tree, the latch -- is timed like any other path. OpenSTA leaves preset/clear arcs
# untimed by default, and an SDC cannot carry the setting: the flow rewrites the SDC each stage.
set ::sta_preset_clear_arcs_enabled 1
