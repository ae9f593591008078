* ----------------------------------------------------------------------------
* junctions.inc   corner values for the junction current estimates
* ----------------------------------------------------------------------------
* Forward current gain of the kit's vertical PNP (sky130_fd_pr__pnp_05v5_W0p68L0p68,
* bf = 19.35 dkbfpp sw_nw_rs_mult^0.75 with its dkbfpp of 0.95154), at the
* corner's n-well sheet resistance. Its temperature term is left out.
.csparam pnp_beta = {19.35*0.95154*sw_nw_rs_mult**0.75}
