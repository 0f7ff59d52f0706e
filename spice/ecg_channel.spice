* ==============================================================================
* ecg_channel.spice  ECG channel analog macro
* ==============================================================================

.include amp.spice

* pd and fs arrive on vddd from the sequencer
.subckt ecg_channel vdda vddd vss elp eln out vcm pd fs

xshift_pd  vdda vddd vss pd pd_a pdb_a                level_shift
xshift_fs  vdda vddd vss fs fs_a fsb_a                level_shift

xsbcs      vdda vss pd_a pdb_a iref                   sbcs
xbias      vdda vss pd_a pdb_a iref vcm vbp vbpc vpr fs_a  bias
xamp       vdda vss pd_a pdb_a fs_a vbp vbpc vpr vcm elp eln out  amp

.ends ecg_channel
