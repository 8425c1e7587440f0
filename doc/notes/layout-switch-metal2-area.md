# Layout: Metal2 area on the switch stripes

## Failure
The kit's DRC reported M2.d (Metal2 area at least 0.144 um²) on both stripes of a lone switch NMOS.

## Cause
On a 1 um wide NMOS the generator's Metal2 stripe is 0.2 um by 0.69 um, 0.138 um².

## Fix
The tap proc, which takes a one-finger stripe up to Metal3, widens the stripe's Metal2 to 0.3 um and lengthens it to 0.7 um.
