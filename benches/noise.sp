* noise: noise figure estimate at LO + 5 MHz from .noise, switches held at their on-resistance
* ngspice has no periodic noise analysis. Each baseband node is fed from the source as the
* four-phase mixer translates it, R_s / gamma with gamma = 2 / pi^2 (247 Ohm), and the I pair is
* driven differentially. The mixer's own switches are held off. Harmonic folding of the source
* noise (pi^2 / 8, 0.91 dB) is added in the post script.
.include $ROOT/cells/npath_core.spice
.include $ROOT/benches/adc_load.spice

VDD vdd 0 {vdd}

* BASEBAND EQUIVALENT OF THE SOURCE
VIN srcp srcn dc 0 ac 1
RSIP srcp eqip 246.7
RSIN srcn eqin 246.7
RSQP eqqp 0 246.7
RSQN eqqn 0 246.7

* HELD-ON SWITCHES
* A mixer switch is in series with the source only during its quarter period, where it adds
* R_on / R_s. Translated like the source it becomes R_on / gamma, a fifth of the mixer's width.
XSIP eqip vdd bbip 0 sg13_lv_nmos w=36.5u l=0.13u ng=6
XSIN eqin vdd bbin 0 sg13_lv_nmos w=36.5u l=0.13u ng=6
XSQP eqqp vdd bbqp 0 sg13_lv_nmos w=36.5u l=0.13u ng=6
XSQN eqqn vdd bbqn 0 sg13_lv_nmos w=36.5u l=0.13u ng=6

* RECEIVER BASEBAND
XCORE 0 0 0 0 0 bbip bbin bbqp bbqn vbb ibni ibnq vdd 0 npath_core
XTIAI bbip bbin ioutp ioutn vocm ibti vdd 0 tia
XTIAQ bbqp bbqn qoutp qoutn vocm ibtq vdd 0 tia
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

.control
set num_threads=1
noise v(ioutp,ioutn) vin lin 21 4e6 6e6 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
print all > parts.txt
rusage totalcputime
.endc
.end
