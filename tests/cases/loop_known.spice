* loop_known.spice  ideal two-pole loop of known return ratio, probe in place
* ==============================================================================
* loop_known.spice    Ideal loop for the arithmetic of Tian's probe
* ==============================================================================
* The return ratio is gfirst rmid gsecond / (1/rsense + 1/rgate), which is 50,
* with poles at 100 kHz (mid) and 1 MHz (vcms). The cut gate draws current
* through rgate, so a voltage injection alone would read 101.
.subckt lvds_tx vdd vss inp inn ibias vref outp outn
rpinp   outp      vss  1k
rpinn   outn      vss  1k
rbias   ibias     vss  1k

rgate   loop_gate vss  10k
gfirst  vss       mid  loop_gate vss 1m
rmid    mid       vss  10k
cmid    mid       vss  {1/(2*3.14159265358979*10k*100k)}
gsecond vcms      vss  mid vss 1m
rsense  vcms      vss  10k
csense  vcms      vss  {1/(2*3.14159265358979*5k*1meg)}

vloop   loop_gate vcms dc 0 ac 0
iloop   0         vcms dc 0 ac 0
.ends lvds_tx
