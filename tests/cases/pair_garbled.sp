* ----------------------------------------------------------------------------
* pair_garbled.sp    damaged copy of the two-capacitor stand-in
* ----------------------------------------------------------------------------

.subckt pair_caps_ss  DA DB GA GB S RAIL        cda=10f cdb=10f
ca  DA  0  {cda
cb  DB  0  10 femto farad
%!PS-Adobe-3.0 ~~ 0x7f3a ]] ;;
.end pair_caps_ss

.subckt pair_caps_ds  DA DB GA GB SA SB RAIL
ca  DA
qqq 12 34 56 78 nomodel
