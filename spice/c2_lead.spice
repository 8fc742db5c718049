* C2 lead

.subckt c2_lead bottom ilead vss

* Mirror the code current
xreplica ilead ilead vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ gm_cell input density, so its gm follows the cell's

* Hold the bottom plate through the triode device
* At Vds = 0 the device conducts about n times the replica gm for each replica width, so
* the lead w C2 R follows the 1/gm part of 1/Gm. rppd in series follows the degeneration part.
xtriode inner ilead vss vss sg13_lv_nmos w=128u l=1u ng=32 as=23.12p ad=21.76p ps=147.56u pd=138.88u $ 32 replicas, sets the net lag near zero at codes 0, 8 and 15
xfixed bottom inner vss rppd w=4u l=10u b=0 $ about 650 Ohm, the same sheet as xrdeg

.ends c2_lead
