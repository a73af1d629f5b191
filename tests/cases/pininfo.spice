* port directions of small cells
.SUBCKT knownpad_inv A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
.ENDS knownpad_inv

.SUBCKT knownpad_buf A EN Y PAD VDD VSS
*.PININFO A:I EN:I Y:O
*.PININFO PAD:B VDD:B VSS:B
XI1 A net1 VDD VSS knownpad_inv
XI2 net1 Y VDD VSS knownpad_inv
.ENDS knownpad_buf

.SUBCKT knownpad_bare A Z VDD VSS
XI1 A Z VDD VSS knownpad_inv
.ENDS knownpad_bare
