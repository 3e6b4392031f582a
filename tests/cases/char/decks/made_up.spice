* a made-up model on an M line and a subcircuit that only a model defines,
* for the deck tests
.subckt made_up A Y VGND
M0 Y A VGND VGND zi_made_up_nmos w=0.42u l=0.15u
M1 Y A VGND VGND nshort_model w=0.42u l=0.15u
.ends made_up
