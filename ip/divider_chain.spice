.subckt divider_chain inp inn fb fbl ibias vdd vss

xcml inp inn cmlp cmln ibias vdd vss cml_divider
xconvert cmlp cmln clk1 vdd vss cml_to_cmos
xdiv1 clk1 clk2 clk2b vdd vss tspc_divider
xdiv2 clk2 clk3 clk3b vdd vss tspc_divider
xdiv3 clk3 clk4 clk4b vdd vss tspc_divider
xdiv4 clk4 fbd fbdb vdd vss tspc_divider
xedge fbd fb fbl vdd vss edge_buffer   ; fb for the PFD and the window, fbl for the fb/2 halver

* ROUTES
cwinp inp vss 10f      ; 50 um from the tank to the clock pair
cwinn inn vss 10f
cwcmlp cmlp vss 4f     ; 20 um to the converter
cwcmln cmln vss 4f
cwclk1 clk1 vss 4f
cwclk2 clk2 vss 4f
cwclk3 clk3 vss 4f
cwclk4 clk4 vss 4f
cwfbd fbd vss 1f       ; 5 um to the edge buffer
.ends divider_chain
