# Flow stopped by an antenna diode with no site

The clean-clone CI run of commit ceadeac stopped the controller's flow in detailed routing: after the router, the check found one antenna violation, the flow's antenna repair inserted two diodes (ANTENNA_3 and ANTENNA_4), and detailed placement could not place them (DPL-0036, "Use remove_fillers before detailed placement"). flow/pre_route.tcl had placed the filler cells ahead of detailed routing, so that the router's check would cover them, and left no free site for a diode. Earlier controllers had routed without an antenna violation, so the repair had never run.

Fix: the filler goes in after detailed routing, in the flow's own fill step (FILL_CELLS in flow/config.mk, still sg13g2_fill_1 and sg13g2_fill_2 without decap cells), and flow/pre_route.tcl is gone. `make flow` on commit 97a1ebc (three threads) then routed with no violation and no antenna violation, with 0.344 and 0.135 ns of setup and hold slack at the slow corner and 1.616 and 0.003 ns at the fast one.
