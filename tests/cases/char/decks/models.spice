* model file for the deck tests: a binned top-level model, and a model and
* a subcircuit inside a subcircuit, which are local to it
.model zi_nmos.0 nmos level=54
+ lmin=1e-7
.subckt zi_wrapped d g s b
.model zi_local nmos level=54
.subckt zi_inner d g s b
.ends zi_inner
M0 d g s b zi_local
.ends zi_wrapped
* .subckt zi_commented d g s b
