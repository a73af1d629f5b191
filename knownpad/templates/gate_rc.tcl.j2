# resistance extraction of the predriver-to-gate nets, written by knownpad.gatenet
# the layout is the pad flattened, with the metal tie markers taken out and one label at each net's predriver pin
crashbackups stop
drc off
gds read {{ layout }}
load {{ top }}
select top cell
extract do local
extract all
extresist tolerance {{ tolerance }}
extresist threshold 0
{% for label in labels -%}
extresist include {{ label }}
{% endfor -%}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {{ spice }}
puts "{{ done }}"
quit -noprompt
