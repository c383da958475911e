# dl bench: the kit's standard-cell netlist does not load as is

Seen: including the kit's standard-cell netlist and instantiating BUFx4_ASAP7_75t_R failed in plain
ngspice 45 ("incorrect model type" on the cell's M-named transistors, with the BSIM-CMG models loaded
through OSDI, both by pre_osdi in .control and by osdi in .spiceinit). With the M names renamed to N,
"unknown parameter (w)" followed: the cells give both W and nfin.

Cause: ngspice binds an OSDI model only to N-named instances, and the BSIM-CMG model has no W parameter.

Fix (bench only): copy the cell and its PM_ parasitic subcircuits into the bench folder, rename M to N and
drop W= (nfin sets the width). The cell's extracted R and C stay as they are.
