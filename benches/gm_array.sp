gm_array bench: replica-to-unit current match of the drawn array
* ==============================================================================
* gm_array.sp  Replica-to-unit current match of the triode array
* ==============================================================================

* Every drain is held at vprog by its own source, so the current of each device
* is read there. The figure is the worst difference of the twenty unit devices
* from the replica pair's mean, over the gate span of the filter nodes.

* ---- Gates and drains ---------------------------------------------------------
vgate   gate  0     1.5
vdp1a   dp1a  0     0.2
vdn1a   dn1a  0     0.2
vdp1b   dp1b  0     0.2
vdn1b   dn1b  0     0.2
vdp1c   dp1c  0     0.2
vdn1c   dn1c  0     0.2
vdp2    dp2   0     0.2
vdn2    dn2   0     0.2
vdp3    dp3   0     0.2
vdn3    dn3   0     0.2
vdp4a   dp4a  0     0.2
vdn4a   dn4a  0     0.2
vdp4b   dp4b  0     0.2
vdn4b   dn4b  0     0.2
vdp5a   dp5a  0     0.2
vdn5a   dn5a  0     0.2
vdp5b   dp5b  0     0.2
vdn5b   dn5b  0     0.2
vdp6    dp6   0     0.2
vdn6    dn6   0     0.2
vdpr    dpr   0     0.2
vdnr    dnr   0     0.2

* ---- Array --------------------------------------------------------------------
xarray  gate  gate  dp1a  dn1a  gate  gate  dp1b  dn1b  gate  gate  dp1c  dn1c
+       gate  gate  dp2   dn2   gate  gate  dp3   dn3   gate  gate  dp4a  dn4a
+       gate  gate  dp4b  dn4b  gate  gate  dp5a  dn5a  gate  gate  dp5b  dn5b
+       gate  gate  dp6   dn6   gate  gate  dpr   dnr   0
+       gm_array

.control
dc vgate 1.25 1.75 0.25

* ---- Replica reference --------------------------------------------------------
let replica = (vdpr#branch + vdnr#branch) / 2
let replica_ua = -1e6 * replica[1]
let replica_pair_pct = 100 * vecmax(abs(vdpr#branch / vdnr#branch - 1))

* ---- Worst unit device --------------------------------------------------------
* Gm1's devices are drawn 10.7 um wide against 10 um, so their current is
* compared per width.
let worst = 0
foreach device p1a n1a p1b n1b p1c n1c
  let error = vecmax(abs(vd{$device}#branch / (1.07 * replica) - 1))
  if error > worst
    let worst = error
  end
end
foreach device p2 n2 p3 n3 p4a n4a p4b n4b p5a n5a p5b n5b p6 n6
  let error = vecmax(abs(vd{$device}#branch / replica - 1))
  if error > worst
    let worst = error
  end
end
let match_pct = 100 * worst

echo "replica_ua = $&replica_ua"
echo "replica_pair_pct = $&replica_pair_pct"
echo "match_pct = $&match_pct"
.endc

.end
