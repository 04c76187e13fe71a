* Ring and divider as a phase integrator
.subckt ringdiv vint vprop fb vdd vss F0=800e6 KI=0.3 KP=0.6 KII=0 VMID=0.9 N=16 FREF=50e6
+ TAU=1e-9 TSTART=20e-9 TRISE=60e-12

* ring frequency error against N * FREF, in per mille
Bferr ferr vss V = 1e3 * ({F0} * (1 + {KI}*(v(vint) - {VMID}) + {KP}*(v(vprop) - {VMID})
+ + {KII}*(v(vint) - {VMID})*(v(vint) - {VMID})) / ({N} * {FREF}) - 1)

* control-node pole
Rpole ferr fpole 1k
Cpole fpole vss {TAU / 1k}

* fb phase lead over the reference schedule, in ns
* The integrator holds at zero until TSTART, so the first fb edge falls there exactly.
Bphase vss lead I = 1e-12 * 1e9 * 1e-3 * v(fpole) * (time > {TSTART})
Cphase lead vss 1p
Rphase lead vss 1e12                 ; DC path only, 1 s time constant

* fb: rising edge where the reference schedule plus the lead crosses a whole cycle
Bfb fb vss V = v(vdd) / 2 * (1 + tanh(1.1 / (3.14159265 * {FREF} * {TRISE})
+ * sin(2 * 3.14159265 * {FREF} * ((time - {TSTART}) + v(lead) * 1e-9))))
.ends ringdiv
