* sizing of the noise transient's sources, appended to the circuit of a noise bench run
Iinject 0 @vpf0@ dc 0 ac 1

.control
set num_threads=1
op
let pd_level = v(PD0)
let vp_level = v(@vp0@)
let vpf_level = v(@vpf0@)
if pd_level < 0.3 or vp_level < 0.5 or vpf_level < 0.1 or vpf_level > vp_level - 0.1
  echo "pixel 0 is not biased or not probed: PD $&pd_level V, VP $&vp_level V, VPF $&vpf_level V"
  quit 1
end

* transfers from the photocurrent
alter @iprobe[acmag] = 0
alter @iinject[acmag] = 0
ac dec @points@ 0.1 1meg
let vp_gain = mag(v(@vp0@))
let vpf_gain = mag(v(@vpf0@))
let vs_to_pad = mag(v(AOUT)/v(@vs0@))
let vpf_to_pad = mag(v(AOUT)/v(@vpf0@))
wrdata transfer.dat vp_gain vpf_gain vs_to_pad vpf_to_pad

* transimpedance of VPF
alter @iph0[acmag] = 0
alter @iinject[acmag] = 1
ac dec @points@ 0.1 1meg
let vpf_impedance = mag(v(@vpf0@))
wrdata impedance.dat vpf_impedance
alter @iph0[acmag] = 1
alter @iinject[acmag] = 0

* noise densities, each spectrum from the plot before the integrated one
noise v(@vpf0@) Iph0 dec @points@ 0.1 1meg
setplot previous
wrdata vpf_noise.dat onoise_spectrum
noise v(@vp0@) Iph0 dec @points@ 0.1 1meg
setplot previous
wrdata vp_noise.dat onoise_spectrum
quit 0
.endc
.end
