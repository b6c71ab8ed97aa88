.subckt ptat_reference IREF VDD VSS
BPTAT GATE VSS I = 100u * (temper + 273.15) / 300.15
* bench cell, so its mirror draws no mismatch in the sampled runs
XMDIODE GATE GATE VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u mm_ok=0
XMOUT IREF GATE VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u mm_ok=0
.ends ptat_reference
