* ----------------------------------------------------------------------------
* resarray_garbled.sp    damaged copy of the resistor group stand-in
* ----------------------------------------------------------------------------

.subckt resarray_groups  A1 A2 B1 B2 VSS    ra=2k rb=1k
ra  A1  A2  {ra
rb  B1  two kilohm
%!PS-Adobe-3.0 ~~ 0x7f3a ]] ;;
.end resarray_groups
