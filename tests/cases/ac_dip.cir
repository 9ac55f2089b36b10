* Transimpedance with notches to -6 dB at 20 MHz and 2 GHz, then peaking near 5 GHz before the final fall

* Photocurrent into 1 kohm, with two series resonances of Q 12.6 through 1 kohm beside it
ipd 0 a dc 0 ac 1
r1 a 0 1k
rlow a n1 1k
llow n1 n2 100u
clow n2 0 0.63326p
rhigh a n3 1k
lhigh n3 n4 1u
chigh n4 0 6.3326f

* Buffered two-pole low-pass, 6 GHz and Q 1.2
ebuf b 0 a 0 1
rs b c 31.41
ls c d 1n
cs d 0 0.7036p
eout outp 0 d 0 1
vn outn 0 0
