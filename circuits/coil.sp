* ----------------------------------------------------------------------------
* coil.sp  centre-tapped tank coil, coupled pi model
* ----------------------------------------------------------------------------
.subckt coil p n ct

* values
.param inductance = 0.75n
.param coupling   = 0.18
.param carrier    = 5e9
.param resistance = {6.2831853*carrier*inductance*(1+coupling)/coil_q}
.param substrate  = 12f

* halves
rp   p    pa   {resistance}
lp   pa   ct   {inductance}
ln   ct   na   {inductance}
rn   na   n    {resistance}
kpn  lp   ln   {coupling}

* substrate, pi ends
* The substrate returns to node 0 because the coil has no ground pin.
cp   p    0    {substrate}
cn   n    0    {substrate}
cct  ct   0    {substrate}

* Q is set in the differential mode, where both halves carry the same current and L is L(1+k).
.ends coil
