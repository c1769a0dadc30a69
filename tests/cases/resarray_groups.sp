* ----------------------------------------------------------------------------
* resarray_groups.sp    group resistors standing in for a resistor array
* ----------------------------------------------------------------------------

.subckt resarray_groups  A1 A2 B1 B2 VSS    ra=2k rb=1k
ra  A1  A2  {ra}
rb  B1  B2  {rb}
.ends resarray_groups
