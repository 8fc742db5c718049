* C2 lead

.subckt c2_lead bottom ilead vss

* Mirror the code current
xreplica ilead ilead vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm_cell input area and density, so its gm follows the cell's; 2 of the 2/1 unit fingers

* Hold the bottom plate through the triode device
* At Vds = 0 the device conducts about n times the replica gm for each replica width, so
* the lead w C2 R follows the 1/gm part of 1/Gm. rppd in series follows the degeneration part.
xtriode inner ilead vss vss sg13_lv_nmos w=88u l=1u ng=44 as=29.92p ad=29.92p ps=205.92u pd=205.92u $ 22 replicas, 44 unit fingers interdigitated with the replica's
xfixed bottom inner vss rppd w=4u l=18u b=0 $ about 1.18 kOhm, the same sheet as xrdeg, takes the lag that grows with f0

.ends c2_lead
