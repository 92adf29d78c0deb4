* lumped inductor, Q of 15 at 32 GHz
.subckt ls_ind a b l=500p
rs a mid r={2*3.14159265*32e9*l/15}
ls mid b {l}
.ends ls_ind
