* ----------------------------------------------------------------------------
* mirror_garbled.sp    damaged copy of the mirror stand-in
* ----------------------------------------------------------------------------

.subckt mirror_copy_n  IREF IOUT VCASC RAIL  gain=1
vsense  IREF  RAIL  0 0 0
fcopy   IOUT  RAIL  {gain
%!PS-Adobe-3.0 ~~ 0x7f3a ]] ;;
.end mirror_copy_n

.subckt mirror_copy_p  IREF IOUT
fcopy   RAIL  IOUT  nosuchsense  gain
qqq 12 34 56 78 nomodel
