* two fingers, each behind a 20 ohm contact, with a dead-end path through the device
.subckt cell VSS G D
Rw0 VSS vss__m1 0.1
Rw1 vss__m1 vss__m2 0.2
Rw2 vss__m1 vss__c1 20
Rw3 vss__c1 vss__far 500
Rw4 vss__m2 vss__c2 20
X0 D G vss__c1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18
X1 D G vss__c2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18
.ends cell
