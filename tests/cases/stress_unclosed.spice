* A subcircuit that is never closed
.subckt leaf A B C
xmn A B C C sg13_hv_nmos w=1u l=1u
