* rampbuf: replica follower of the ramp
.subckt rampbuf IN OUT VBN VBNC VDDA VSS
* follower
XSF  sfs IN VDDA VSS sg13_hv_nmos w=40u l=0.45u ng=8      $ 8 x the pixel SF (5u/0.45u), body at VSS as there
XSEL OUT VDDA sfs VSS sg13_hv_nmos w=48u l=0.5u ng=8      $ 8 x SEL (6u/0.5u), gate at VDDA: the same drop

* sink
XMS  sn VBN VSS VSS sg13_hv_nmos w=24u l=4u ng=24         $ 8 column sinks, 24 unit devices: 24 uA, 3 uA per SF finger
XMC  OUT VBNC sn VSS sg13_hv_nmos w=24u l=1u ng=24        $ 24 unit cascodes: the pixel's column current against its level

* hold
XCH  OUT VSS cap_cmim w=115.5u l=115.5u                   $ 20 pF hold on RAMP: the 40 columns release about 8 fC each into it together at AZ's end

* integrator compensation
XCL  IN VSS cap_cmim w=115.5u l=115.5u                    $ 20 pF: the load the integrator's loop was compensated into
.ends rampbuf
