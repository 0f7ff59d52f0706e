* ==============================================================================
* amp.spice  Capacitive-feedback amplifier with fast settle
* ==============================================================================

.subckt amp vdda vss pd pdb fs vbp vbpc vpr vcm elp eln out

xota   vdda vss pd pdb vbp vbpc inp inn out  ota
xcaps  elp eln inp inn out vcm               fb_caps

* pseudo-resistors, with the low-impedance end as terminal b
xresn  inn out vpr vss vdda vbp fs           pseudo_res
xresp  inp vcm vpr vss vdda vbp fs           pseudo_res

xfast  vdda vss fs pdb vcm inn out inp       fast_settle

.ends amp
