* An instance with one node too few for its subcircuit
.subckt leaf A B C
xmn A B C C sg13_hv_nmos w=1u l=1u
.ends leaf
.subckt top IN OUT
xl1 IN OUT leaf
.ends top
