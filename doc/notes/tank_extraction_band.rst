Tank band after extraction
==========================

The first drawn vco_tank had a met4 top plate over the whole of each half,
and every switch stripe carried met1 over its full finger.

Seen
----

In the band testbench at typical, with the rest of the core as fixed
capacitors (591 fF a side for the pair), the band ran from 2.236 to
2.649 GHz on the schematic and from 2.197 to 2.556 GHz on the extracted
cell. At the slow corner the extracted top setting reached only 2.485 GHz,
so 15 MHz of the band was uncovered. The extraction had 42 fF from each tank
node to VSS and 20 fF between BP2 and BN2.

Cause
-----

Magic counts met4 over a capm as met4 to met3 coupling (84 aF/um2) on top of
the MIM device itself, so a met4 plate over the fixed MIM adds about 26 fF
from each tank node to VSS. Trimming met4 to the capacitors removed only
4 fF, since the capm area itself is the larger share. Physically the capm
under met4 is on the tank node, so this part of the figure is an
overestimate of the extraction. The BP2 to BN2 coupling was real: drain and
source met1 stripes ran side by side over every finger of the off switch,
which lies in series between the two bottom plates and so raises the
off-state capacitance of the bank.

Fix
---

Met4 was kept to the capacitors and their straps. Each switch stripe now
carries met1 only over its own bus, which halved the BP2 to BN2 coupling to
9 fF. The pair's budget in the band testbench was then set to 515 fF a side,
where the extracted band has 66 MHz of margin at both the slow top and the
fast bottom. The fixed MIM stays at 17.5 um until the longer pair is drawn.
