* C2 lead

.subckt c2_lead bottom ilead vss

* Mirror the code current
xreplica ilead ilead vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ gm_cell input area and density, so its gm follows the cell's; 1 um fingers like the triode device

* Hold the bottom plate through the triode device
* At Vds = 0 the device conducts about n times the replica gm for each replica width, so
* the lead w C2 R follows the 1/gm part of 1/Gm. rppd in series follows the degeneration part.
xtriode inner ilead vss vss sg13_lv_nmos w=60u l=1u ng=15 as=10.84p ad=10.2p ps=72.08u pd=68.03u $ 15 replicas, sets the net lag near zero at codes 0, 8 and 15 with the drawn wiring
xfixed bottom inner vss rppd w=4u l=14.5u b=0 $ about 940 Ohm, the same sheet as xrdeg, takes the lag that grows with f0

.ends c2_lead
