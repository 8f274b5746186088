* one pixel: receptor and sampler
.include photoreceptor.spice
.include sampler.spice

.subckt pixel PD FS VRST RST RSTB ADAPTB VAMP VBP VDDA VSS
Xrec PD VP VDDA VSS VAMP ADAPTB photoreceptor
Xsmp VP VS FS VRST RST RSTB VBP VDDA VSS sampler
.ends pixel
