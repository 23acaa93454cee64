magic
tech pinouttest
magscale 1 2
timestamp 0
<< checkpaint >>
rect -5000 -5000 5000 5000
<< metal1 >>
rect 0 0 400 200
<< metal2 >>
rect 100 50 300 150
use leaf  leaf_0
timestamp 0
transform -1 0 1000 0 1 -100
box 0 0 200 300
<< labels >>
rlabel metal1 0 0 20 40 0 a
port 1 nsew
flabel metal2 s 300 100 300 100 0 FreeSans 320 0 0 0 b
port 2 nsew
rlabel metal1 10 10 10 10 0 note
<< end >>
