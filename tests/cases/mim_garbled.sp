* ----------------------------------------------------------------------------
* mim_garbled.sp    damaged copy of the MIM group stand-in
* ----------------------------------------------------------------------------

.subckt mim_groups_2  TA BA TB BB DUMMY                  ca=1p cb=1p pta=1f ptb=1f pba=1f pbb=1f
ca   TA  BA     {ca
cb   TB  BB     one picofarad
%!PS-Adobe-3.0 ~~ 0x7f3a ]] ;;
.end mim_groups_2

.subckt mim_groups_3  TA BA TB BB TC BC DUMMY
ca   TA
qqq 12 34 56 78 nomodel
