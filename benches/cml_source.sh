# Source from a bench script: the CML clock that stands in for the ring.

# A sine behind 100 Ohm drives an npn13G2 pair whose 350 Ohm loads give the ring's levels:
# high near vddh, 0.35 V of single-ended swing, with 120 fF of node capacitance.
source_input() {
    local n=$1
    cat <<DECK
vcm cm 0 1.55
vsp sp cm sin(0 0.4 ${n}00meg 0 0 0)
vsn sn cm sin(0 0.4 ${n}00meg 0 0 180)
rsp sp bp 100
rsn sn bn 100
xqsa in_n bp tsrc 0 npn13G2 Nx=2
xqsb in_p bn tsrc 0 npn13G2 Nx=2
xrst tsrc 0 0 rppd w=2u l=5.6u
xrsp vddh in_p 0 rppd w=2u l=2.5u
xrsn vddh in_n 0 rppd w=2u l=2.5u
csp in_p 0 120f
csn in_n 0 120f
DECK
}
