* EDGES AT THE PFD
* In the loop, ref and fb reach the PFD through the edge buffers, whose 20 to 80% rise the loop bench
* measures at every corner in its ten-cycle runs (rows fb_edge and edge_benches). Benches that drive the
* PFD from sources take the same edge, picked by the corner's supply: 31 ps at tt, 45 ps at ss and
* 22 ps at ff, from hand runs of the buffer with its loads. A linear ramp rises from 20 to 80% in 0.6
* of its time.
.param edge_2080 = {vdd < 1.17 ? 45p : vdd > 1.23 ? 22p : 31p}
.param tedge = {edge_2080/0.6}
