* the bridge with both resistors into the rppd end taken out
.subckt cell C B E1 TAIL VSS
X1 C B e1 VSS npn13g2 nx=10
X2 e1__t0 TAIL VSS rppd l=0.5u w=45u b=0 postsim=1
R1 e1 e1__b 1
R2 e1 e1__c 2
R5 e1__b e1__c 1
R6 e1__c e1__stub 7
C1 e1 VSS 1e-15
.ends cell
