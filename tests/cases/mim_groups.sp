* ----------------------------------------------------------------------------
* mim_groups.sp    group capacitors standing in for a MIM array
* ----------------------------------------------------------------------------

* Each group is one capacitor between its plates, with a parasitic from each
* plate to DUMMY, so a top-plate and a bottom-plate reading can differ.

.subckt mim_groups_2  TA BA TB BB DUMMY                  ca=1p cb=1p pta=1f ptb=1f pba=1f pbb=1f
ca   TA  BA     {ca}
cb   TB  BB     {cb}
cta  TA  DUMMY  {pta}
ctb  TB  DUMMY  {ptb}
cba  BA  DUMMY  {pba}
cbb  BB  DUMMY  {pbb}
.ends mim_groups_2

.subckt mim_groups_3  TA BA TB BB TC BC DUMMY            ca=1p cb=1p cc=1p pta=1f ptb=1f ptc=1f pba=1f pbb=1f pbc=1f
ca   TA  BA     {ca}
cb   TB  BB     {cb}
cc   TC  BC     {cc}
cta  TA  DUMMY  {pta}
ctb  TB  DUMMY  {ptb}
ctc  TC  DUMMY  {ptc}
cba  BA  DUMMY  {pba}
cbb  BB  DUMMY  {pbb}
cbc  BC  DUMMY  {pbc}
.ends mim_groups_3
