* cerise-flash ladder top segment

.subckt ladder_top TAP VREFP

* segment 32, the same size as the slice's; the body sits on the substrate (node 0)
xr1 TAP VREFP 0 rppd w=4u l=1.3u

.ends ladder_top
