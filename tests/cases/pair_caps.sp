* ----------------------------------------------------------------------------
* pair_caps.sp    two drain capacitors standing in for a pair
* ----------------------------------------------------------------------------

* Gates, sources and the rail are left open. The testbench holds every one of
* them with a source, so no node floats.

.subckt pair_caps_ss  DA DB GA GB S RAIL        cda=10f cdb=10f
ca  DA  0  {cda}
cb  DB  0  {cdb}
.ends pair_caps_ss

.subckt pair_caps_ds  DA DB GA GB SA SB RAIL    cda=10f cdb=10f
ca  DA  0  {cda}
cb  DB  0  {cdb}
.ends pair_caps_ds
