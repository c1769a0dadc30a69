* ----------------------------------------------------------------------------
* mirror_copy.sp    current-controlled sources standing in for a mirror
* ----------------------------------------------------------------------------

* IREF is held at the rail through the sense source, and IOUT carries gain
* times the input current, in the direction of the real mirror. VCASC is
* left to the bias diode of the testbench.

.subckt mirror_copy_n  IREF IOUT VCASC RAIL  gain=1
vsense  IREF  RAIL  0
fcopy   IOUT  RAIL  vsense  {gain}
.ends mirror_copy_n

.subckt mirror_copy_p  IREF IOUT VCASC RAIL  gain=1
vsense  RAIL  IREF  0
fcopy   RAIL  IOUT  vsense  {gain}
.ends mirror_copy_p

* A plain load for checking the output hold: 1 Mohm from IOUT to the rail
* carries 1000 nA at 1.0 V.

.subckt mirror_load_n  IREF IOUT VCASC RAIL  gain=1
vsense  IREF  RAIL  0
rload   IOUT  RAIL  1meg
.ends mirror_load_n

.subckt mirror_load_p  IREF IOUT VCASC RAIL  gain=1
vsense  RAIL  IREF  0
rload   RAIL  IOUT  1meg
.ends mirror_load_p
