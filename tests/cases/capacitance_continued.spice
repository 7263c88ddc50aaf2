* continued, extracted by Magic
.subckt inner P Q
Cw0 P Q 1e-15
.ends
.SUBCKT continued OUTP OUTN
+ SUMP SUMN
+ VSS params: scale=1
Cw0 OUTP SUMP 1e-15
.ends
