* gate charge of one device over a slow ramp of its gate across the swing, {{ corner }}; written by knownpad.gatenet
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option {{ solver }}

VG g 0 PWL(0 0 {{ "%.6e" % ramp }} {{ swing }})
VR r 0 DC {{ rest }}
XG r g r r {{ model }} w={{ w }} l={{ l }}

.control
set num_threads=1
tran {{ "%.6e" % step }} {{ "%.6e" % ramp }}
write {{ raw }} i(VG)
.endc
.end
