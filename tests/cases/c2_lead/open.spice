* C2 lead stub with the bottom plate left open

.subckt c2_lead bottom ilead vss
rbias ilead vss 100k
.ends c2_lead
