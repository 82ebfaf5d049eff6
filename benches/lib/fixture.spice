* Test conditions: pulser cable, piezo element and receive load

* 1.5 m of 50 ohm coax, ten LC sections (50.3 ohm, 7.55 ns)
.subckt cable near far
l1 near n1 38n
c1 n1 0 15p
l2 n1 n2 38n
c2 n2 0 15p
l3 n2 n3 38n
c3 n3 0 15p
l4 n3 n4 38n
c4 n4 0 15p
l5 n4 n5 38n
c5 n5 0 15p
l6 n5 n6 38n
c6 n6 0 15p
l7 n6 n7 38n
c7 n7 0 15p
l8 n7 n8 38n
c8 n8 0 15p
l9 n8 n9 38n
c9 n9 0 15p
l10 n9 far 38n
c10 far 0 15p
.ends cable

* the same cable as a lossless line, for decks where no pulse travels: its step is not set by
* the ladder's modes near its 422 MHz cutoff
.subckt cable_line near far
tline near 0 far 0 z0=50.33 td=7.55n
.ends cable_line

* Butterworth-Van Dyke element, 13 MHz; an echo is the voltage on `echo`, in series with the motional branch
.subckt element pad echo
c0 pad 0 0.7p
rm pad m1 5k
lm m1 m2 2.14m
cm m2 m3 0.07p
eecho m3 0 echo 0 1
.ends element

* next stage: 2 pF and 10 kohm to its own 0.9 V bias
.subckt receive_load rx
cload rx 0 2p
rload rx bias 10k
vbias bias 0 0.9
.ends receive_load
