* RECEIVER TERMINATION
.subckt rx_term padp padn inp inn vcc vss

* PAD CLAMPS
xdhp vcc padp vss diodevdd_2kv
xdlp vcc padp vss diodevss_2kv
xdhn vcc padn vss diodevdd_2kv
xdln vcc padn vss diodevss_2kv

* TERMINATION
* 44 ohm at tt so the worst rsil corner (about 63 ohm at ss_hot) still meets 10 dB return loss.
xrtp padp cm vss rsil w=2u l=11.4u  $ 44 ohm at tt, 2 um wide for the pad current
xrtn padn cm vss rsil w=2u l=11.4u  $ matched to xrtp

* PAD TO CTLE STRAP
xrsp padp inp vss rsil w=4u l=1u  $ about 4 ohm strap, keeps inp a separate net
xrsn padn inn vss rsil w=4u l=1u  $ matched to xrsp

* COMMON-MODE DIVIDER
* Both legs share l, so the 0.62 ratio holds over the rppd corners and follows vcc.
xrcu vcc cm vss rppd w=0.816u l=14.8u  $ 4.75 kohm, 0.2 mA divider
xrcd cm vss vss rppd w=0.5u l=14.8u  $ 7.75 kohm, sets cm to 0.62 vcc
xccm cm vss cap_cmim w=36u l=36u  $ about 2 pF, AC ground for the common mode

* WIRING
cwpp padp vss 8f  $ estimated wire load
cwpn padn vss 8f  $ estimated wire load
cwip inp vss 4f  $ estimated wire load
cwin inn vss 4f  $ estimated wire load
.ends rx_term
