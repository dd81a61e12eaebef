.subckt top a vss
xc1 a vss cap_cmim w=10u
.ends top
