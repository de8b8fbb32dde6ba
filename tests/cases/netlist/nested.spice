* a two-level netlist for the flattener's tests
.subckt top A B VSS
xi A N1 VSS leaf
MMT B A N1 VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl A B VSS inductor3 w=5u s=2u d=60u nr_r=2
.ends

.subckt leaf P Q VSS
MM1 P Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MM2 INNER Q
+ P VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
