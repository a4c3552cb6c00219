* fully differential cells written for the model's capacitor reader
.subckt opamp inp inn outp outn vssa
X1 outp sense sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 outn sense sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends opamp
.subckt side vin sum out vssa
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 plate drive sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 plate vssa 7f
C2 sum vssa 3f
.ends side
.subckt integfd vinp vinn sump sumn outp outn vssa
xota sump sumn outp outn vssa opamp
xsidep vinp sump outp vssa side
xsiden vinn sumn outn
+ vssa side
cwire1 sump vssa 2f
cwire2 sumn vssa 2f
cwire3 outp vssa 9f
.ends integfd
.subckt oneside vinp sump outp vssa
xsidep vinp sump outp vssa side
.ends oneside
.subckt stray vinp vinn sump sumn outp outn vssa
xsidep vinp sump outp vssa side
xsiden vinn sumn outn vssa side
X9 sump outp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends stray
