* coil: pi model of the off-block 2 nH differential coil, Q 10 at 4 GHz
.subckt coil tp tn vss

* series branch, split for symmetry
rsp tp np 2.24
lcoil np nn 2n
rsn nn tn 2.24

* oxide capacitance and substrate loss at each end
coxp tp sp 40f
rsubp sp vss 400
coxn tn sn 40f
rsubn sn vss 400

.ends coil
