* one pixel: receptor, low-pass stage and sampler
.include photoreceptor.spice
.include lowpass.spice
.include sampler.spice

.subckt pixel PD FS VRST RST RSTB ADAPTB VAMP VBP VBL VDDA VSS
Xrec PD VP VDDA VSS VAMP ADAPTB photoreceptor
Xlp VP VPF VBL VDDA VSS lowpass
Xsmp VPF VS FS VRST RST RSTB VBP VDDA VSS sampler
.ends pixel
