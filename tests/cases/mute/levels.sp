* Known levels for the mute measurement: every node a source, the pad pair stepping at step_at
.param stop=2n window=0.5n step_at=1.75n
.param pad_before=0 pad_after=0.02 slicer=0.01 far=-0.02 replica=0.001 gate=-0.004 common=0.4

Vpadp padp 0 pwl(0 {common+pad_before/2} {step_at} {common+pad_before/2} {step_at+1p} {common+pad_after/2})
Vpadn padn 0 pwl(0 {common-pad_before/2} {step_at} {common-pad_before/2} {step_at+1p} {common-pad_after/2})
Vfarp farp 0 {common+far/2}
Vfarn farn 0 {common-far/2}
Vsump sump 0 {0.45+slicer/2}
Vsumn sumn 0 {0.45-slicer/2}
Vrepp repp 0 {0.3+replica/2}
Vrepn repn 0 {0.3-replica/2}
Vgatep gatep 0 {0.2+gate/2}
Vgaten gaten 0 {0.2-gate/2}
