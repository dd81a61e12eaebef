.subckt chan a b vss
xc1 a vss cap_cmim w=10u l=20u
xr1 a b vss rsil w=0.5u l=100u b=0
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw a vss 1p
.ends chan

.subckt pair in out vss
xch1 in mid vss chan
xch2 mid
+ out vss chan
.ends pair

.subckt top in out vss
xp1 in out vss pair
xp2 in out vss pair m=2
xc0 out vss cap_cmim w = 5e-6 l=5u m=2 ; two in parallel
xr0 in out vss rsil w=1u l=10u b=1
.ends top
