* Settled RF states
* Written by make rf-states (tools/rf_states.py) from 6 us runs of each bench; do not edit.
* Each value is the VOUT or clamp GATE that the bench's settled run approaches, picked by the
* corner's VDDT. A corner that a bench does not run at takes the typical corner's value.
.param harvest_vout={vdd < 1.710 ? 1.7644 : (vdd < 1.890 ? 1.7644 : 1.7433)}
.param harvest_gate={vdd < 1.710 ? 0.3648 : (vdd < 1.890 ? 0.3682 : 0.3083)}
.param overdrive_vout={vdd < 1.710 ? 1.8363 : (vdd < 1.890 ? 1.8270 : 1.8157)}
.param overdrive_gate={vdd < 1.710 ? 0.6236 : (vdd < 1.890 ? 0.5604 : 0.5096)}
.param field_vout={vdd < 1.710 ? 1.7644 : (vdd < 1.890 ? 1.7644 : 1.7644)}
.param field_gate={vdd < 1.710 ? 0.3682 : (vdd < 1.890 ? 0.3682 : 0.3682)}
