* Input half of one sampler NAND2, the load that one ring node sees, with its clock running.
* Sizes follow xschem/sampler.sch (M1, M2, M3, M4) and must move with it.
.subckt sampler_input D CK VDD VSS
xinputp set D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclockp set CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinputn set D middle VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclockn middle CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ring-to-sampler routing, as in the macro
xwire D VSS cparasitic c=2f
.ends sampler_input
