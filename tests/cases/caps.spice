* three capacitors on OUT and G, hand sum OUT = 1.5f + 2.5f = 4 fF, G = 2.5f + 10p
.subckt caps OUT G VSS
C0 OUT VSS 1.5f
C1 OUT G 2.5e-15
C2 G VSS 10p
.ends caps
