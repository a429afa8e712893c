# Ring counters short of the ring clock period after flat synthesis

With the stock flow's flat synthesis, the 13-bit saturating counters of the ring domains missed the 2.5 ns ring clock period at the slow Liberty corner by about 0.3 ns before placement and by about 0.5 ns after global routing. ABC mapped them together with the table datapath of the clk domain, which it sized for area, so the counters' increment got slow gates.

Fix: synthesis keeps the module hierarchy (SYNTH_HIERARCHICAL = 1 in flow/config.mk), so the counters are mapped as modules of their own. They then close with about 0.9 ns to spare before placement, and the routed controller reads 0.356 ns of setup slack at the slow corner, on the r2_clk counter (flow bench, clean-clone CI run of commit 8d3fc8e). No RTL changed.
