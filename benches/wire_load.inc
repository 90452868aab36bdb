* Wire-load estimates between the channel's blocks, for benches that simulate the
* blocks' own netlists inside the channel's schematic. The channel is instance xdut
* with its VSS on node 0 and its VINT on node vint. The macro's extraction holds the
* wiring itself, so a bench of the extracted macro goes without these.
CWIDAC xdut.idac 0 100f
CWNBIAS xdut.nbias 0 50f
CWFB xdut.fb 0 20f
CWTAIL xdut.tail 0 20f
CWVINT vint 0 200f
CWCATHV xdut.cathv 0 30f
CWCATHVB xdut.cathvb 0 30f
CWANODV xdut.anodv 0 30f
CWANODVB xdut.anodvb 0 30f
CWSLEEPH xdut.sleeph 0 30f
CWSLEEPHB xdut.sleephb 0 50f
