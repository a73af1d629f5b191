* predriver-to-gate nets of the output driver of sky130_fd_io__top_gpiov2, written by knownpad.gatenet; do not edit
* made by `knownpad gatenet` from sky130_fd_io__top_gpiov2.gds, the sign-off command's GDS of the pad: flattened, the 221 metal tie markers and every label taken out, and one label placed on each net at its pin of sky130_fd_io__gpio_odrvr_subv2
* Magic extresist (tolerance 1e-06, threshold 0) and ext2spice with extresist on; of the two copies of each coupling capacitor that ext2spice writes, the one spread over the resistor nodes is kept, and every capacitor to another net or to the substrate is grounded here
* each net is driven at its resistor node nearest the predriver's pin of sky130_fd_io__gpiov2_octl_dat
* gate loads: each device's gate capacitance averaged over 0 to 3.3 V at tt:25 (AC at 1e+06 and 1e+07 Hz, drain, source and bulk on their rail)
* source_ohm: the predriver's average V/I from the start of each edge of its net to the net's 50 % crossing, in one transient of sky130_fd_io__top_gpiov2.extracted.spice (OUT edges of 0.1 ns, PAD at 5 pF)
*
* net pd_h3: predriver pin PD_H[3] of sky130_fd_io__gpiov2_octl_dat to 38 finger gates of sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6 and 0 other gates
* net pd_h3: 425 wiring resistors and 0 poly resistors, 10854.5 ohm in all; wiring 191.955 fF, gates 353.713 fF; driven at the node 0.16 um from the predriver pin
* source_ohm pd_h3 rise=16600 fall=1024
* pd_h3 f01: X510 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f02: X1332 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f03: X1147 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f04: X133 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f05: X376 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f06: X1197 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f07: X1139 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f08: X115 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f09: X203 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f10: X1028 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f11: X443 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f12: X1261 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f13: X1328 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f14: X330 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f15: X1575 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f16: X583 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f17: X641 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f18: X1455 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f19: X631 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f20: X1439 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f21: X256 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f22: X1090 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f23: X1768 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f24: X776 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f25: X1756 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f26: X758 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f27: X1422 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f28: X439 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f29: X1066 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f30: X41 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f31: X751 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f32: X1570 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f33: X377 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f34: X1198 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f35: X1413 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f36: X426 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f37: X1046 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h3 f38: X30 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
.subckt pd_h3 pin f01 f02 f03 f04 f05 f06 f07 f08 f09 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38
R1 n177 n173 634.374
R2 n176 n175 616.934
R3 n176 n174 252.179
R4 n5 f03 240.97
R5 n4 f05 240.97
R6 n14 f07 240.97
R7 n15 f09 240.97
R8 n26 f11 240.97
R9 n24 f13 240.97
R10 n22 f15 240.97
R11 n21 f17 240.97
R12 n32 f19 240.97
R13 n42 f21 240.97
R14 n44 f23 240.97
R15 n40 f25 240.97
R16 n67 f27 240.97
R17 n68 f29 240.97
R18 n70 f31 240.97
R19 n91 f33 240.97
R20 n89 f35 240.97
R21 n87 f37 240.97
R22 n7 f01 240.97
R23 n7 f02 116.748
R24 n5 f04 116.748
R25 n4 f06 116.748
R26 n14 f08 116.748
R27 n15 f10 116.748
R28 n26 f12 116.748
R29 n24 f14 116.748
R30 n22 f16 116.748
R31 n21 f18 116.748
R32 n32 f20 116.748
R33 n42 f22 116.748
R34 n44 f24 116.748
R35 n40 f26 116.748
R36 n67 f28 116.748
R37 n68 f30 116.748
R38 n70 f32 116.748
R39 n91 f34 116.748
R40 n89 f36 116.748
R41 n87 f38 116.748
R42 n33 n32 98.362
R43 n6 n4 92.415
R44 n16 n14 92.415
R45 n23 n21 92.415
R46 n92 n91 92.3833
R47 n43 n42 92.3112
R48 n69 n67 92.2881
R49 n48 n40 92.192
R50 n88 n87 92.0972
R51 n71 n70 92.0774
R52 n8 n7 91.891
R53 n6 n5 91.8747
R54 n16 n15 91.8747
R55 n27 n26 91.8747
R56 n25 n24 91.8747
R57 n23 n22 91.8747
R58 n45 n44 91.8747
R59 n69 n68 91.8747
R60 n90 n89 91.8747
R61 n173 t10 63.6672
R62 n173 t9 63.6672
R63 n175 t8 63.6672
R64 n175 t0 63.6672
R65 lab n105 60.4091
R66 lab n250 43.1401
R67 n199 t1 38.3936
R68 n199 n198 33.0789
R69 n206 n205 32.806
R70 n204 n203 32.802
R71 n174 t6 17.8272
R72 n174 t7 17.8272
R73 n31 n12 10.6417
R74 n208 n206 10.116
R75 n33 n31 7.83318
R76 n205 t12 5.3205
R77 n205 t11 5.3205
R78 n203 t5 5.3205
R79 n203 t4 5.3205
R80 n198 t3 5.3205
R81 n198 t2 5.3205
R82 n36 n35 5.063
R83 n18 n17 4.5005
R84 n30 n29 4.5005
R85 n47 n43 4.5005
R86 n49 n48 4.5005
R87 n48 n47 4.5005
R88 n47 n46 4.5005
R89 n93 n92 4.5005
R90 n124 n119 4.3755
R91 n235 n120 4.3755
R92 n61 n33 4.09026
R93 n61 n60 4.07512
R94 n81 n61 3.55661
R95 n156 n145 3.3755
R96 n215 n146 3.2505
R97 n105 n81 3.22728
R98 n197 n196 2.93939
R99 n185 n168 2.7505
R100 n9 n8 2.71683
R101 n105 n104 2.71319
R102 n81 n80 2.71319
R103 n177 n176 2.67932
R104 n112 n109 2.6255
R105 n178 n177 2.39543
R106 n41 n38 2.24204
R107 n49 n39 2.23548
R108 n28 n18 2.2324
R109 n30 n20 2.23217
R110 n30 n13 2.23217
R111 n19 n18 2.23217
R112 n152 n141 2.063
R113 n219 n142 2.063
R114 n244 n243 2.0005
R115 n188 n187 2.0005
R116 n77 n76 1.91022
R117 n110 n109 1.8755
R118 n185 n184 1.8755
R119 n65 n64 1.813
R120 n150 n139 1.813
R121 n221 n140 1.813
R122 n187 n168 1.7505
R123 n146 n145 1.7505
R124 n101 n100 1.67411
R125 n31 n30 1.61181
R126 n85 n84 1.57689
R127 n98 n97 1.57689
R128 n236 n119 1.41717
R129 n196 n163 1.3755
R130 n123 n118 1.3755
R131 n104 n82 1.34423
R132 n94 n86 1.24812
R133 n215 n214 1.1255
R134 n66 n63 1.10712
R135 n35 n34 1.06994
R136 n54 n53 1.063
R137 n148 n137 1.04217
R138 n223 n138 1.04217
R139 n83 n82 0.982118
R140 n54 n52 0.951889
R141 n55 n37 0.944944
R142 n206 n204 0.93407
R143 n80 n62 0.912537
R144 n72 n71 0.903611
R145 n184 n183 0.8755
R146 n156 n155 0.8755
R147 n50 n49 0.866259
R148 n179 n172 0.813
R149 n244 n110 0.7505
R150 n120 n119 0.7505
R151 n93 n88 0.694
R152 n98 n95 0.688
R153 n153 n142 0.688
R154 n218 n143 0.688
R155 n140 n139 0.688
R156 n132 n129 0.667167
R157 n228 n130 0.667167
R158 n78 n77 0.639923
R159 n75 n65 0.639923
R160 n138 n137 0.6255
R161 n124 n123 0.6255
R162 n60 n34 0.598855
R163 pin n199 0.586938
R164 n153 n152 0.563
R165 n102 n101 0.558192
R166 n99 n85 0.558192
R167 n100 n99 0.547375
R168 n99 n98 0.547375
R169 n27 n25 0.540885
R170 n143 n142 0.53175
R171 n79 n78 0.509991
R172 n133 n132 0.5005
R173 n112 n108 0.5005
R174 n58 n36 0.493076
R175 n103 n102 0.48315
R176 n212 n211 0.479667
R177 n133 n130 0.4755
R178 n131 n130 0.4755
R179 n227 n131 0.4755
R180 n55 n51 0.474765
R181 n74 n62 0.473509
R182 n125 n120 0.46925
R183 n234 n233 0.46925
R184 n94 n93 0.459126
R185 n76 n75 0.438
R186 n75 n74 0.438
R187 n221 n220 0.438
R188 n181 n172 0.438
R189 n142 n141 0.438
R190 n151 n140 0.4255
R191 n220 n141 0.4255
R192 n223 n222 0.417167
R193 n25 n23 0.413962
R194 n229 n228 0.396333
R195 n159 n158 0.396333
R196 n231 n128 0.396333
R197 n231 n129 0.396333
R198 n229 n129 0.396333
R199 n219 n218 0.3755
R200 n150 n149 0.3755
R201 n148 n136 0.365219
R202 n149 n138 0.34425
R203 n222 n139 0.34425
R204 n58 n57 0.332812
R205 n8 n6 0.329142
R206 n86 n82 0.328625
R207 n57 n37 0.3255
R208 n76 n66 0.3255
R209 n246 n106 0.320415
R210 n237 n118 0.318682
R211 n212 n159 0.313
R212 n211 n210 0.313
R213 n71 n69 0.311392
R214 n122 n117 0.307318
R215 n242 n114 0.306056
R216 n241 n111 0.306056
R217 n193 n164 0.3005
R218 n236 n235 0.292167
R219 n113 n110 0.292167
R220 n243 n242 0.292167
R221 n246 n245 0.284591
R222 n59 n35 0.28175
R223 n157 n146 0.28175
R224 n214 n213 0.28175
R225 n250 n249 0.276837
R226 n66 n62 0.2755
R227 n59 n58 0.260236
R228 n235 n234 0.2505
R229 n180 n179 0.2505
R230 n119 n118 0.2505
R231 n178 n171 0.24088
R232 n60 n59 0.236383
R233 n210 n209 0.234884
R234 n181 n180 0.229667
R235 n248 n247 0.227773
R236 n53 n37 0.2255
R237 n224 n223 0.223089
R238 n184 n167 0.214786
R239 n10 n9 0.209812
R240 n213 n158 0.208833
R241 n126 n125 0.205857
R242 n212 n147 0.2005
R243 n3 n0 0.189889
R244 n216 n215 0.188
R245 n152 n151 0.188
R246 n182 n171 0.183857
R247 n238 n117 0.183192
R248 n90 n88 0.181805
R249 n52 n34 0.181056
R250 n77 n63 0.181056
R251 n101 n83 0.181056
R252 n233 n232 0.179071
R253 n57 n56 0.174006
R254 n240 n116 0.173577
R255 n191 n190 0.173474
R256 n125 n124 0.172375
R257 n245 n109 0.170955
R258 n249 n248 0.170955
R259 n247 n246 0.170955
R260 n238 n237 0.163962
R261 n74 n73 0.160495
R262 n195 n194 0.157267
R263 n240 n117 0.154346
R264 n189 n168 0.152286
R265 n179 n178 0.152227
R266 n227 n226 0.1505
R267 n194 n193 0.1505
R268 n157 n156 0.146333
R269 n12 n0 0.144924
R270 n249 n107 0.143878
R271 n201 pin 0.141804
R272 n202 n201 0.141804
R273 n53 n36 0.138
R274 n134 n133 0.137538
R275 n237 n236 0.136864
R276 n164 n163 0.133833
R277 n145 n144 0.133312
R278 n11 n10 0.129763
R279 n239 n111 0.1255
R280 n228 n227 0.1255
R281 n193 n192 0.1255
R282 n155 n144 0.1255
R283 n216 n145 0.1255
R284 n132 n128 0.1255
R285 n130 n129 0.1255
R286 n128 n127 0.1255
R287 n233 n126 0.1255
R288 n232 n121 0.1255
R289 n123 n122 0.1255
R290 n116 n115 0.1255
R291 n240 n239 0.119548
R292 n55 n54 0.118556
R293 n210 n147 0.117167
R294 n168 n167 0.116571
R295 n189 n188 0.116571
R296 n207 n161 0.116571
R297 n182 n181 0.115083
R298 n170 n169 0.115083
R299 n186 n169 0.115083
R300 n241 n115 0.113595
R301 n233 n120 0.109875
R302 n204 n202 0.108502
R303 n207 n160 0.107643
R304 n115 n114 0.104667
R305 n230 n121 0.0987143
R306 n78 n64 0.0977222
R307 n102 n84 0.0977222
R308 n218 n217 0.09425
R309 n154 n153 0.09425
R310 n209 n208 0.0933547
R311 n52 n51 0.0924118
R312 n158 n157 0.0921667
R313 n122 n116 0.0914091
R314 n118 n117 0.0914091
R315 n230 n229 0.0903438
R316 n160 n159 0.0903438
R317 n239 n238 0.0897857
R318 n187 n186 0.088
R319 n17 n16 0.0851154
R320 n213 n146 0.0838333
R321 n2 n1 0.0816403
R322 n190 n167 0.0800455
R323 n100 n86 0.078625
R324 n245 n108 0.0771129
R325 n19 n13 0.0768258
R326 n20 n19 0.0768258
R327 n104 n103 0.076412
R328 n28 n20 0.076353
R329 n220 n219 0.0755
R330 n213 n212 0.0755
R331 n151 n150 0.0755
R332 n127 n126 0.0747188
R333 n222 n221 0.0734167
R334 n149 n148 0.0734167
R335 n248 n106 0.0733747
R336 n226 n225 0.0724697
R337 n250 n106 0.0717398
R338 n217 n216 0.0708125
R339 n155 n154 0.0708125
R340 n243 n111 0.0699444
R341 n208 n207 0.0699444
R342 n183 n182 0.0671667
R343 n241 n240 0.0659762
R344 n245 n244 0.0650161
R345 n51 n50 0.063
R346 n54 n35 0.063
R347 n72 n64 0.063
R348 n96 n84 0.063
R349 n234 n121 0.063
R350 n214 n147 0.063
R351 pin n162 0.063
R352 n188 n165 0.063
R353 n183 n170 0.063
R354 n186 n185 0.063
R355 n202 n162 0.063
R356 n48 n41 0.0620385
R357 n211 n160 0.0590938
R358 n154 n143 0.0590938
R359 n217 n144 0.0590938
R360 n232 n127 0.0590938
R361 n231 n230 0.0590938
R362 n242 n241 0.0560556
R363 n181 n170 0.0525833
R364 n192 n191 0.0523412
R365 n80 n79 0.0490345
R366 n189 n166 0.0459545
R367 n196 n195 0.0456523
R368 n225 n224 0.0443673
R369 n211 n161 0.0395625
R370 n144 n143 0.0395625
R371 n232 n231 0.0395625
R372 n224 n137 0.0392653
R373 n17 n13 0.0386629
R374 n225 n136 0.0382912
R375 n29 n28 0.0381901
R376 n180 n169 0.038
R377 n114 n113 0.038
R378 n135 n134 0.0375385
R379 n73 n65 0.0368135
R380 n172 n171 0.0363571
R381 n97 n85 0.0352222
R382 n45 n41 0.0351154
R383 n190 n189 0.0345909
R384 n197 n162 0.0328634
R385 n92 n90 0.0322308
R386 n43 n39 0.0320345
R387 n46 n39 0.0320345
R388 n56 n55 0.0319417
R389 n201 n197 0.0312169
R390 n166 n165 0.030803
R391 n79 n63 0.0297998
R392 n185 n170 0.0296667
R393 n191 n166 0.029133
R394 n136 n135 0.0283469
R395 n46 n45 0.0274231
R396 n103 n83 0.0270896
R397 n194 n165 0.0270152
R398 n29 n27 0.0264615
R399 n209 n161 0.0261758
R400 n141 n140 0.0255
R401 n226 n135 0.0232273
R402 n1 n0 0.0224637
R403 n77 n65 0.0221346
R404 n101 n85 0.0221346
R405 n30 n18 0.0216082
R406 n139 n138 0.0213333
R407 n113 n112 0.0213333
R408 n47 n38 0.0189244
R409 n49 n38 0.0189244
R410 n3 n2 0.0157244
R411 n242 n110 0.0143889
R412 n9 n3 0.0108289
R413 n95 n94 0.0101991
R414 n134 n131 0.0095035
R415 n192 n163 0.00883333
R416 n96 n95 0.00875991
R417 n195 n164 0.00665834
R418 n10 n2 0.00503847
R419 n108 n107 0.00491207
R420 n56 n50 0.0033532
R421 n11 n1 0.0025625
R422 n97 n96 0.00187665
R423 n12 n11 0.00134981
R424 n247 n107 0.00111418
R425 n73 n72 0.00110536
C1 lab 0 9.85923e-15
C2 n0 0 2.7449e-16
C3 n1 0 6.646e-17
C4 n2 0 6.655e-17
C5 n3 0 2.594e-17
C6 f06 0 7.2334e-16
C7 f05 0 1.84031e-15
C8 n4 0 2.58609e-15
C9 f04 0 7.2334e-16
C10 f03 0 1.84031e-15
C11 n5 0 2.57869e-15
C12 n6 0 2.63791e-15
C13 f02 0 7.2334e-16
C14 f01 0 1.84031e-15
C15 n7 0 2.57886e-15
C16 n8 0 1.89999e-15
C17 n9 0 1.60337e-15
C18 n10 0 2.4868e-16
C19 n11 0 1.734e-17
C20 n12 0 1.36391e-15
C21 n13 0 4.2e-17
C22 f08 0 7.2334e-16
C23 f07 0 1.84031e-15
C24 n14 0 2.58609e-15
C25 f10 0 7.2334e-16
C26 f09 0 1.84031e-15
C27 n15 0 2.57869e-15
C28 n16 0 2.50253e-15
C29 n17 0 8.879e-17
C30 n18 0 2.0151e-16
C31 n19 0 8.401e-17
C32 n20 0 8.348e-17
C33 f18 0 7.2334e-16
C34 f17 0 1.84031e-15
C35 n21 0 2.58609e-15
C36 f16 0 7.2334e-16
C37 f15 0 1.84031e-15
C38 n22 0 2.57869e-15
C39 n23 0 2.68436e-15
C40 f14 0 7.2334e-16
C41 f13 0 1.84031e-15
C42 n24 0 2.57869e-15
C43 n25 0 1.42563e-15
C44 f12 0 7.2334e-16
C45 f11 0 1.84031e-15
C46 n26 0 2.57869e-15
C47 n27 0 1.21137e-15
C48 n28 0 4.2e-17
C49 n29 0 5.583e-17
C50 n30 0 5.89685e-15
C51 n31 0 3.87598e-15
C52 f20 0 7.2334e-16
C53 f19 0 1.84031e-15
C54 n32 0 2.80371e-15
C55 n33 0 6.06176e-15
C56 n34 0 2.046e-17
C57 n35 0 1.48e-17
C58 n36 0 4.79e-18
C59 n37 0 1.181e-17
C60 f26 0 7.2334e-16
C61 f25 0 1.84031e-15
C62 n40 0 2.58262e-15
C63 n41 0 5.317e-17
C64 f22 0 7.2334e-16
C65 f21 0 1.84031e-15
C66 n42 0 2.5842e-15
C67 n43 0 1.47221e-15
C68 f24 0 7.2334e-16
C69 f23 0 1.84031e-15
C70 n44 0 2.57869e-15
C71 n45 0 9.3223e-16
C72 n46 0 4.945e-17
C73 n47 0 1.3244e-16
C74 n48 0 1.34833e-15
C75 n49 0 1.94872e-15
C76 n50 0 1.87931e-15
C77 n51 0 2.299e-17
C78 n52 0 2.02e-17
C79 n53 0 1.245e-17
C80 n54 0 2.326e-17
C81 n55 0 3.187e-17
C82 n56 0 2.752e-17
C83 n57 0 6.607e-17
C84 n58 0 1.4886e-16
C85 n59 0 1.0726e-16
C86 n60 0 7.1855e-16
C87 n61 0 1.06001e-15
C88 n62 0 2.7436e-16
C89 n63 0 7.547e-17
C90 n64 0 2.086e-17
C91 n65 0 7.939e-17
C92 n66 0 4.382e-17
C93 f28 0 7.2334e-16
C94 f27 0 1.84031e-15
C95 n67 0 2.58405e-15
C96 f30 0 7.2334e-16
C97 f29 0 1.84031e-15
C98 n68 0 2.57869e-15
C99 n69 0 2.52658e-15
C100 f32 0 7.2334e-16
C101 f31 0 1.84031e-15
C102 n70 0 2.58118e-15
C103 n71 0 3.15303e-15
C104 n72 0 5.8293e-15
C105 n73 0 2.893e-17
C106 n74 0 1.1792e-16
C107 n75 0 5.943e-17
C108 n76 0 2.274e-17
C109 n77 0 8.064e-17
C110 n78 0 2.4935e-16
C111 n79 0 3.8352e-16
C112 n80 0 8.9523e-16
C113 n81 0 6.5643e-16
C114 n82 0 5.349e-17
C115 n83 0 6.216e-17
C116 n84 0 1.836e-17
C117 n85 0 6.833e-17
C118 n86 0 3.2678e-16
C119 f38 0 7.2334e-16
C120 f37 0 1.84031e-15
C121 n87 0 2.58139e-15
C122 n88 0 1.28626e-15
C123 f36 0 7.2334e-16
C124 f35 0 1.84031e-15
C125 n89 0 2.57869e-15
C126 n90 0 1.05136e-15
C127 f34 0 7.2334e-16
C128 f33 0 1.84031e-15
C129 n91 0 2.58556e-15
C130 n92 0 1.54052e-15
C131 n93 0 3.30483e-15
C132 n94 0 3.31141e-15
C133 n95 0 1.3067e-16
C134 n96 0 6.519e-17
C135 n97 0 2.636e-17
C136 n98 0 1.93e-17
C137 n99 0 5.163e-17
C138 n100 0 1.905e-17
C139 n101 0 7.091e-17
C140 n102 0 2.2357e-16
C141 n103 0 4.17e-16
C142 n104 0 8.3297e-16
C143 n105 0 4.09878e-15
C144 n106 0 1.403e-17
C145 n107 0 3.69e-18
C146 n108 0 2.43e-18
C147 n111 0 1.61e-18
C148 n113 0 2.49e-18
C149 n114 0 5.71e-18
C150 n115 0 6.14e-18
C151 n116 0 2.46e-18
C152 n117 0 3.43e-18
C153 n118 0 2.09e-18
C154 n120 0 1.37e-18
C155 n121 0 1.82e-18
C156 n122 0 1.95e-18
C157 n125 0 3.46e-18
C158 n126 0 8.79e-18
C159 n127 0 4.74e-18
C160 n129 0 1.86e-18
C161 n130 0 1.7e-18
C162 n131 0 4.14e-18
C163 n132 0 1.4e-18
C164 n133 0 8.66e-18
C165 n134 0 1.363e-17
C166 n135 0 1.088e-17
C167 n136 0 2.58e-18
C168 n137 0 2.7e-18
C169 n138 0 2.2e-18
C170 n139 0 2.04e-18
C171 n140 0 1.8e-18
C172 n141 0 1.8e-18
C173 n143 0 3.91e-18
C174 n144 0 5.43e-18
C175 n145 0 2.32e-18
C176 n146 0 1.88e-18
C177 n147 0 3.21e-18
C178 n148 0 1.58e-18
C179 n149 0 2.03e-18
C180 n151 0 1.68e-18
C181 n153 0 7.98e-18
C182 n154 0 6.74e-18
C183 n155 0 1.66e-18
C184 n156 0 1.41e-18
C185 n157 0 2.92e-18
C186 n158 0 3.44e-18
C187 n159 0 8.03e-18
C188 n160 0 6.46e-18
C189 n161 0 5.22e-18
C190 n162 0 4.41e-17
C191 n163 0 1.08e-18
C192 n164 0 1.51e-18
C193 n165 0 3.22e-18
C194 n166 0 3.35e-18
C195 n167 0 9.54e-18
C196 n168 0 1.86e-18
C197 n169 0 1.2e-18
C198 n170 0 3.48e-18
C199 n172 0 1.36e-18
C200 t10 0 9.62e-18
C201 t9 0 9.62e-18
C202 n173 0 2.202e-17
C203 t6 0 3.435e-17
C204 t7 0 3.435e-17
C205 n174 0 1.5963e-16
C206 t8 0 9.62e-18
C207 t0 0 9.62e-18
C208 n175 0 2.053e-17
C209 n176 0 6.3042e-16
C210 n177 0 6.9247e-16
C211 n178 0 1.9386e-16
C212 n179 0 2.41e-18
C213 n181 0 1.57e-18
C214 n182 0 8.14e-18
C215 n183 0 1.032e-17
C216 n184 0 2.26e-18
C217 n185 0 2.85e-18
C218 n186 0 5.55e-18
C219 n187 0 6.38e-18
C220 n188 0 1.2e-18
C221 n189 0 4.55e-18
C222 n190 0 5.45e-18
C223 n191 0 4.04e-18
C224 n192 0 3.72e-18
C225 n194 0 6.51e-18
C226 n195 0 5.5e-18
C227 n196 0 1.4038e-16
C228 n197 0 2.194e-17
C229 t1 0 3.7912e-16
C230 t3 0 6.871e-17
C231 t2 0 6.871e-17
C232 n198 0 2.7776e-16
C233 n199 0 9.457e-16
C234 pin 0 6.81e-17
C235 n201 0 2.51e-17
C236 n202 0 4.105e-17
C237 t5 0 6.871e-17
C238 t4 0 6.871e-17
C239 n203 0 2.8283e-16
C240 n204 0 4.1611e-16
C241 t12 0 6.871e-17
C242 t11 0 6.871e-17
C243 n205 0 2.8287e-16
C244 n206 0 1.14931e-15
C245 n207 0 1.61e-18
C246 n208 0 1.09217e-15
C247 n209 0 1.009e-17
C248 n210 0 3.5e-18
C249 n211 0 4.2e-18
C250 n212 0 2.95e-18
C251 n213 0 3.8e-18
C252 n214 0 1.65e-18
C253 n215 0 2.76e-18
C254 n216 0 9.16e-18
C255 n217 0 4.43e-18
C256 n220 0 1.71e-18
C257 n221 0 1.23e-18
C258 n222 0 2.11e-18
C259 n223 0 5.21e-18
C260 n224 0 9.21e-18
C261 n225 0 1.656e-17
C262 n226 0 3.57e-18
C263 n228 0 1.55e-18
C264 n229 0 8.13e-18
C265 n230 0 6.4e-18
C266 n231 0 4.2e-18
C267 n232 0 5.22e-18
C268 n233 0 3.16e-18
C269 n234 0 1.11e-18
C270 n236 0 1.49e-18
C271 n237 0 3.33e-18
C272 n238 0 4.91e-18
C273 n239 0 3.62e-18
C274 n240 0 4.47e-18
C275 n241 0 3.53e-18
C276 n242 0 1.76e-18
C277 n243 0 1e-18
C278 n244 0 5.92e-18
C279 n245 0 6.36e-18
C280 n246 0 4.61e-18
C281 n247 0 4.1e-18
C282 n248 0 2.84e-18
C283 n249 0 9.51e-18
C284 n250 0 2.21294e-15
CG_f01 f01 0 9.308e-15
CG_f02 f02 0 9.308e-15
CG_f03 f03 0 9.308e-15
CG_f04 f04 0 9.308e-15
CG_f05 f05 0 9.308e-15
CG_f06 f06 0 9.308e-15
CG_f07 f07 0 9.308e-15
CG_f08 f08 0 9.308e-15
CG_f09 f09 0 9.308e-15
CG_f10 f10 0 9.308e-15
CG_f11 f11 0 9.308e-15
CG_f12 f12 0 9.308e-15
CG_f13 f13 0 9.308e-15
CG_f14 f14 0 9.308e-15
CG_f15 f15 0 9.308e-15
CG_f16 f16 0 9.308e-15
CG_f17 f17 0 9.308e-15
CG_f18 f18 0 9.308e-15
CG_f19 f19 0 9.308e-15
CG_f20 f20 0 9.308e-15
CG_f21 f21 0 9.308e-15
CG_f22 f22 0 9.308e-15
CG_f23 f23 0 9.308e-15
CG_f24 f24 0 9.308e-15
CG_f25 f25 0 9.308e-15
CG_f26 f26 0 9.308e-15
CG_f27 f27 0 9.308e-15
CG_f28 f28 0 9.308e-15
CG_f29 f29 0 9.308e-15
CG_f30 f30 0 9.308e-15
CG_f31 f31 0 9.308e-15
CG_f32 f32 0 9.308e-15
CG_f33 f33 0 9.308e-15
CG_f34 f34 0 9.308e-15
CG_f35 f35 0 9.308e-15
CG_f36 f36 0 9.308e-15
CG_f37 f37 0 9.308e-15
CG_f38 f38 0 9.308e-15
.ends pd_h3
*
* net pd_h2: predriver pin PD_H[2] of sky130_fd_io__gpiov2_octl_dat to 8 finger gates of sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6 and 0 other gates
* net pd_h2: 92 wiring resistors and 0 poly resistors, 3263.36 ohm in all; wiring 105.171 fF, gates 74.466 fF; driven at the node 0.75 um from the predriver pin
* source_ohm pd_h2 rise=9272 fall=1844
* pd_h2 f01: X1815 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f02: X842 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f03: X896 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f04: X1722 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f05: X1318 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f06: X326 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f07: X1565 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
* pd_h2 f08: X567 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
.subckt pd_h2 pin f01 f02 f03 f04 f05 f06 f07 f08
R1 n38 t5 672.947
R2 n33 f03 240.97
R3 n18 f05 240.97
R4 n16 f07 240.97
R5 n2 f01 240.97
R6 n2 f02 116.748
R7 n33 f04 116.748
R8 n18 f06 116.748
R9 n16 f08 116.748
R10 n50 t6 112.007
R11 n45 t2 111.431
R12 n3 n2 95.3356
R13 n17 n16 92.242
R14 n34 n33 91.8747
R15 n19 n18 91.8747
R16 n51 n49 91.13
R17 pin n39 87.1951
R18 pin n40 85.9015
R19 lab n36 74.3851
R20 lab n54 56.4109
R21 n51 n50 23.6064
R22 n52 n51 22.1005
R23 n36 n10 13.4838
R24 n49 t1 8.91383
R25 n49 t7 8.91383
R26 n42 pin 6.94921
R27 n40 t3 5.3205
R28 n40 t0 5.3205
R29 n39 t8 5.3205
R30 n39 t4 5.3205
R31 n7 n6 5.063
R32 n42 n37 4.65435
R33 n54 n53 4.57719
R34 n54 n46 4.56929
R35 n43 n42 4.5005
R36 n1 n0 3.563
R37 n36 n35 2.58354
R38 n17 n15 2.31502
R39 n35 n34 2.28223
R40 n20 n15 2.2505
R41 n22 n21 2.2505
R42 n23 n14 2.2505
R43 n25 n24 2.2505
R44 n26 n13 2.2505
R45 n28 n27 2.2505
R46 n29 n12 2.2505
R47 n31 n30 2.2505
R48 n32 n11 2.2505
R49 n9 n1 1.6255
R50 n48 n47 1.3765
R51 n6 n5 1.27344
R52 n5 n0 1.18441
R53 n45 n44 1.13694
R54 n46 n45 0.485118
R55 n9 n8 0.482713
R56 n4 n1 0.364471
R57 n10 n9 0.254625
R58 n50 n48 0.190717
R59 n53 n47 0.0874565
R60 n53 n52 0.0874565
R61 n47 n46 0.0784354
R62 n10 n0 0.0751484
R63 n44 n37 0.0711522
R64 n30 n29 0.0660242
R65 n30 n11 0.0660242
R66 n35 n11 0.0660242
R67 n22 n15 0.0650161
R68 n23 n22 0.0650161
R69 n24 n23 0.0650161
R70 n24 n13 0.0650161
R71 n28 n13 0.0650161
R72 n29 n28 0.0650161
R73 n6 n3 0.0648939
R74 n31 n12 0.063
R75 n32 n31 0.063
R76 n21 n20 0.0620385
R77 n21 n14 0.0620385
R78 n25 n14 0.0620385
R79 n26 n25 0.0620385
R80 n27 n26 0.0620385
R81 n27 n12 0.0620385
R82 n19 n17 0.0466538
R83 n44 n43 0.0401341
R84 n34 n32 0.0312692
R85 n5 n4 0.0289614
R86 n20 n19 0.0158846
R87 n8 n3 0.0134468
R88 n38 n37 0.0122691
R89 n43 n38 0.0118259
R90 n7 n4 0.00744444
R91 n52 n48 0.00593478
R92 n8 n7 0.00573261
C1 lab 0 1.72627e-14
C2 n0 0 2.592e-17
C3 n1 0 2.425e-17
C4 f02 0 1.21455e-15
C5 f01 0 3.09002e-15
C6 n2 0 4.45002e-15
C7 n3 0 6.21664e-15
C8 n4 0 4.871e-17
C9 n5 0 1.07027e-15
C10 n6 0 3.724e-17
C11 n7 0 2.965e-17
C12 n9 0 3.064e-17
C13 n10 0 2.94012e-15
C14 n11 0 1.107e-16
C15 n12 0 1.1516e-16
C16 n13 0 1.09e-16
C17 n14 0 1.1427e-16
C18 n15 0 2.1495e-16
C19 f08 0 1.21455e-15
C20 f07 0 3.09002e-15
C21 n16 0 4.33764e-15
C22 n17 0 2.34433e-15
C23 f06 0 1.21455e-15
C24 f05 0 3.09002e-15
C25 n18 0 4.32982e-15
C26 n19 0 1.5653e-15
C27 n20 0 7.142e-17
C28 n21 0 1.1427e-16
C29 n22 0 1.09e-16
C30 n23 0 1.09e-16
C31 n24 0 1.09e-16
C32 n25 0 1.1427e-16
C33 n26 0 1.1427e-16
C34 n27 0 1.1427e-16
C35 n28 0 1.09e-16
C36 n29 0 1.0985e-16
C37 n30 0 1.107e-16
C38 n31 0 1.1606e-16
C39 n32 0 8.66e-17
C40 f04 0 1.21455e-15
C41 f03 0 3.09002e-15
C42 n33 0 4.32982e-15
C43 n34 0 1.65158e-15
C44 n35 0 7.18194e-15
C45 n36 0 1.67202e-14
C46 t2 0 4.7864e-16
C47 n37 0 1.669e-17
C48 t5 0 5.837e-17
C49 n38 0 2.2475e-16
C50 t8 0 1.1537e-16
C51 t4 0 1.1537e-16
C52 n39 0 4.2286e-16
C53 t3 0 1.1537e-16
C54 t0 0 1.1537e-16
C55 n40 0 4.195e-16
C56 pin 0 1.01964e-15
C57 n42 0 8.2176e-16
C58 n43 0 3.381e-17
C59 n44 0 2.6507e-16
C60 n45 0 4.276e-16
C61 n46 0 7.827e-17
C62 n47 0 2.564e-17
C63 n48 0 2.555e-17
C64 t1 0 1.1537e-16
C65 t7 0 1.1537e-16
C66 n49 0 2.7997e-16
C67 t6 0 4.8071e-16
C68 n50 0 4.8481e-16
C69 n51 0 2.1811e-16
C70 n52 0 1.994e-17
C71 n53 0 2.091e-17
C72 n54 0 4.78958e-15
CG_f01 f01 0 9.308e-15
CG_f02 f02 0 9.308e-15
CG_f03 f03 0 9.308e-15
CG_f04 f04 0 9.308e-15
CG_f05 f05 0 9.308e-15
CG_f06 f06 0 9.308e-15
CG_f07 f07 0 9.308e-15
CG_f08 f08 0 9.308e-15
.ends pd_h2
*
* net pu_h_n3: predriver pin PU_H_N[3] of sky130_fd_io__gpiov2_octl_dat to 26 finger gates of sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6 and 0 other gates
* net pu_h_n3: 140 wiring resistors and 2 poly resistors, 10082.5 ohm in all; wiring 117.002 fF, gates 202.481 fF; driven at the node 0.8 um from the predriver pin
* source_ohm pu_h_n3 rise=1436 fall=7338
* pu_h_n3 f01: X1558 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f02: X3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f03: X1185 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f04: X1470 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f05: X412 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f06: X705 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f07: X9 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f08: X329 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f09: X1544 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f10: X1835 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f11: X1173 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f12: X1452 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f13: X875 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f14: X1157 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f15: X478 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f16: X789 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f17: X164 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f18: X462 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f19: X508 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f20: X823 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f21: X123 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f22: X437 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f23: X1034 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f24: X1322 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f25: X1726 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n3 f26: X195 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
.subckt pu_h_n3 pin f01 f02 f03 f04 f05 f06 f07 f08 f09 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26
R1 n2 f02 240.838
R2 n33 f26 240.837
R3 n23 f20 240.837
R4 n24 f22 240.837
R5 n21 f24 240.837
R6 n3 f04 240.837
R7 n5 f06 240.837
R8 n7 f08 240.837
R9 n9 f10 240.837
R10 n11 f12 240.837
R11 n13 f14 240.837
R12 n15 f16 240.837
R13 n1 f18 240.837
R14 n65 t5 233.488
R15 n61 n60 209.496
R16 n60 t0 201.312
R17 n57 t4 149.47
R18 n58 t7 147.577
R19 n56 t10 119.112
R20 n33 f25 116.787
R21 n23 f19 116.787
R22 n24 f21 116.787
R23 n21 f23 116.787
R24 n2 f01 116.787
R25 n3 f03 116.787
R26 n5 f05 116.787
R27 n7 f07 116.787
R28 n9 f09 116.787
R29 n11 f11 116.787
R30 n13 f13 116.787
R31 n15 f15 116.787
R32 n1 f17 116.787
R33 n34 n33 94.0911
R34 n25 n23 89.3059
R35 n4 n2 89.3059
R36 n17 n1 88.9093
R37 n25 n24 88.8925
R38 n22 n21 88.8925
R39 n4 n3 88.8925
R40 n6 n5 88.8925
R41 n8 n7 88.8925
R42 n10 n9 88.8925
R43 n12 n11 88.8925
R44 n14 n13 88.8925
R45 n16 n15 88.8925
R46 n53 t9 83.7303
R47 n52 t3 83.1487
R48 n52 n51 80.8668
R49 n57 t8 58.3646
R50 n58 t6 58.2573
R51 n73 n72 44.7036
R52 n66 n65 36.5819
R53 n32 n17 11.7462
R54 n56 n55 9.67697
R55 n62 n61 9.3005
R56 n74 n73 9.00769
R57 n59 n57 7.52627
R58 n34 n32 6.36993
R59 n59 n58 5.54439
R60 n51 t2 5.3485
R61 n51 t1 5.3485
R62 n64 n39 4.65435
R63 n28 n26 4.5005
R64 n31 n30 4.5005
R65 n64 n63 4.5005
R66 n65 n64 3.72501
R67 n32 n31 3.23403
R68 n22 n18 2.27719
R69 n31 n19 2.23311
R70 n31 n20 2.23311
R71 n28 n27 2.23311
R72 n29 n28 2.23311
R73 n49 n48 2.188
R74 n47 n44 2.188
R75 n61 n56 1.88285
R76 n71 n70 1.438
R77 n69 n68 1.438
R78 lab n34 1.43721
R79 n68 n35 0.935108
R80 n53 n52 0.904035
R81 n47 n42 0.7005
R82 n50 n40 0.679071
R83 n48 n43 0.661214
R84 n60 n59 0.652272
R85 n73 lab 0.593093
R86 n14 n12 0.540885
R87 n10 n8 0.540885
R88 n6 n4 0.540885
R89 n17 n16 0.524811
R90 n16 n14 0.413962
R91 n12 n10 0.413962
R92 n8 n6 0.413962
R93 n45 pin 0.398521
R94 n72 n71 0.395467
R95 n54 n53 0.328684
R96 n70 n69 0.313
R97 n73 lab 0.308192
R98 n69 n36 0.28175
R99 n43 pin 0.2755
R100 n50 n49 0.2505
R101 n49 n42 0.2505
R102 n38 n36 0.21925
R103 lab n75 0.218303
R104 n0 lab 0.213
R105 n26 n25 0.212038
R106 n47 n46 0.189307
R107 n70 n35 0.181879
R108 n68 n67 0.163601
R109 n71 n36 0.15675
R110 n74 lab 0.154346
R111 n46 n45 0.1512
R112 n42 n39 0.131999
R113 n48 n47 0.1255
R114 n75 n74 0.119527
R115 n67 n37 0.104681
R116 n69 n37 0.09425
R117 n54 n50 0.0897857
R118 n67 n66 0.0831491
R119 n63 n62 0.0820217
R120 n72 n35 0.0809891
R121 n29 n19 0.0730421
R122 n27 n20 0.0730421
R123 n27 n19 0.0730421
R124 n66 n38 0.0688425
R125 n55 n40 0.0657174
R126 n62 pin 0.063
R127 n44 n43 0.0505
R128 n45 n44 0.0505
R129 n55 n54 0.049413
R130 n30 n22 0.0408846
R131 n26 n20 0.0367711
R132 n30 n29 0.0367711
R133 n38 n37 0.03175
R134 n63 n40 0.0222391
R135 n48 n40 0.0183571
R136 n73 n0 0.0155542
R137 n28 n18 0.0120774
R138 n31 n18 0.0120774
R139 n46 n39 0.0110336
R140 n75 n0 0.00785931
RP1 t10 m1 702.4
RP2 t0 m1 1932
C1 m1 0 1.088e-17
C2 m1 0 9.14e-18
C3 lab m1 2.118e-17
C4 m1 0 6.63e-18
C5 m1 0 7.087e-17
C6 m1 0 1.74e-18
C7 m1 0 1.41e-18
C8 m1 0 1.246e-17
C9 m1 0 3.04e-18
C10 m1 0 4.243e-17
C11 m1 0 1.49e-18
C12 m1 0 2.8e-18
C13 m1 0 2.921e-16
C14 lab 0 1.24839e-14
C15 m1 0 2.321e-17
C16 n0 0 3.448e-17
C17 f17 0 6.5658e-16
C18 f18 0 1.66921e-15
C19 n1 0 2.31234e-15
C20 f01 0 6.5658e-16
C21 f02 0 1.66921e-15
C22 n2 0 2.3172e-15
C23 f03 0 6.5658e-16
C24 f04 0 1.66921e-15
C25 n3 0 2.31217e-15
C26 n4 0 2.37635e-15
C27 f05 0 6.5658e-16
C28 f06 0 1.66921e-15
C29 n5 0 2.31217e-15
C30 n6 0 1.2949e-15
C31 f07 0 6.5658e-16
C32 f08 0 1.66921e-15
C33 n7 0 2.31217e-15
C34 n8 0 1.2949e-15
C35 f09 0 6.5658e-16
C36 f10 0 1.66921e-15
C37 n9 0 2.31217e-15
C38 n10 0 1.2949e-15
C39 f11 0 6.5658e-16
C40 f12 0 1.66921e-15
C41 n11 0 2.31217e-15
C42 n12 0 1.2949e-15
C43 f13 0 6.5658e-16
C44 f14 0 1.66921e-15
C45 n13 0 2.31217e-15
C46 n14 0 1.2949e-15
C47 f15 0 6.5658e-16
C48 f16 0 1.66921e-15
C49 n15 0 2.31217e-15
C50 n16 0 1.28711e-15
C51 n17 0 3.77588e-15
C52 n19 0 7.236e-17
C53 n20 0 3.618e-17
C54 f23 0 6.5658e-16
C55 f24 0 1.66921e-15
C56 n21 0 2.31217e-15
C57 n22 0 8.9865e-16
C58 f19 0 6.5658e-16
C59 f20 0 1.66921e-15
C60 n23 0 2.3172e-15
C61 f21 0 6.5658e-16
C62 f22 0 1.66921e-15
C63 n24 0 2.31217e-15
C64 n25 0 2.21136e-15
C65 n26 0 1.4232e-16
C66 n27 0 7.236e-17
C67 n28 0 2.1179e-16
C68 n29 0 3.618e-17
C69 n30 0 5.644e-17
C70 n31 0 5.0204e-15
C71 n32 0 2.50408e-15
C72 f25 0 6.5658e-16
C73 f26 0 1.66921e-15
C74 n33 0 2.45651e-15
C75 n34 0 4.20977e-15
C76 n35 0 1.139e-17
C77 n36 0 2.3e-18
C78 n37 0 1.74e-18
C79 n38 0 6.5e-18
C80 n39 0 2.169e-17
C81 n40 0 6.47e-18
C82 pin 0 3.857e-17
C83 t10 0 9.002e-17
C84 n42 0 3.96e-18
C85 n43 0 1.92e-18
C86 n45 0 2.006e-17
C87 n46 0 3.06e-18
C88 n47 0 1.04e-18
C89 n48 0 1.25e-18
C90 n50 0 1.28e-18
C91 t3 0 4.8044e-16
C92 t2 0 1.0391e-16
C93 t1 0 1.0391e-16
C94 n51 0 3.2431e-16
C95 n52 0 5.5278e-16
C96 t9 0 4.7997e-16
C97 n53 0 2.476e-16
C98 n54 0 2.504e-17
C99 n55 0 7.34e-18
C100 n56 0 1.2366e-16
C101 t0 0 1.7782e-16
C102 t4 0 2.3151e-16
C103 t8 0 1.1433e-16
C104 n57 0 4.4669e-16
C105 t7 0 2.4421e-16
C106 t6 0 1.1437e-16
C107 n58 0 4.361e-16
C108 n59 0 3.4657e-16
C109 n60 0 6.6092e-16
C110 n61 0 2.4448e-16
C111 n62 0 7.01e-18
C112 n63 0 6.49e-18
C113 n64 0 3.3536e-16
C114 t5 0 3.054e-17
C115 n65 0 2.21538e-15
C116 n66 0 1.02979e-15
C117 n67 0 3.9e-18
C118 n68 0 1.07e-18
C119 n72 0 1.85077e-15
C120 n73 0 2.39419e-15
C121 n74 0 5.5853e-16
C122 n75 0 4.06e-17
CG_f01 f01 0 7.788e-15
CG_f02 f02 0 7.788e-15
CG_f03 f03 0 7.788e-15
CG_f04 f04 0 7.788e-15
CG_f05 f05 0 7.788e-15
CG_f06 f06 0 7.788e-15
CG_f07 f07 0 7.788e-15
CG_f08 f08 0 7.788e-15
CG_f09 f09 0 7.788e-15
CG_f10 f10 0 7.788e-15
CG_f11 f11 0 7.788e-15
CG_f12 f12 0 7.788e-15
CG_f13 f13 0 7.788e-15
CG_f14 f14 0 7.788e-15
CG_f15 f15 0 7.788e-15
CG_f16 f16 0 7.788e-15
CG_f17 f17 0 7.788e-15
CG_f18 f18 0 7.788e-15
CG_f19 f19 0 7.788e-15
CG_f20 f20 0 7.788e-15
CG_f21 f21 0 7.788e-15
CG_f22 f22 0 7.788e-15
CG_f23 f23 0 7.788e-15
CG_f24 f24 0 7.788e-15
CG_f25 f25 0 7.788e-15
CG_f26 f26 0 7.788e-15
.ends pu_h_n3
*
* net pu_h_n2: predriver pin PU_H_N[2] of sky130_fd_io__gpiov2_octl_dat to 20 finger gates of sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6 and 3 other gates
* net pu_h_n2: 318 wiring resistors and 2 poly resistors, 11755.1 ohm in all; wiring 125.412 fF, gates 169.669 fF; driven at the node 0.62 um from the predriver pin
* source_ohm pu_h_n2 rise=1575 fall=3919
* pu_h_n2 f01: X1803 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f02: X269 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f03: X225 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f04: X517 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f05: X1119 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f06: X1401 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f07: X736 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f08: X1039 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f09: X424 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f10: X719 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f11: X27 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f12: X350 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f13: X1624 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f14: X70 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f15: X1300 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f16: X1601 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f17: X1281 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f18: X1578 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f19: X1464 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 f20: X1775 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
* pu_h_n2 g01: X1081 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
* pu_h_n2 g02: X491 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
* pu_h_n2 g03: X934 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
.subckt pu_h_n2 pin f01 f02 f03 f04 f05 f06 f07 f08 f09 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 g01 g02 g03
R1 g02 n17 626.297
R2 n26 g03 281.985
R3 n102 f02 240.838
R4 n182 f20 240.837
R5 n160 f14 240.837
R6 n162 f16 240.837
R7 n157 f18 240.837
R8 n103 f04 240.837
R9 n105 f06 240.837
R10 n107 f08 240.837
R11 n109 f10 240.837
R12 n101 f12 240.837
R13 n63 t7 236.619
R14 n58 n12 209.478
R15 n12 t10 201.316
R16 n45 n17 172.904
R17 n27 g01 166.216
R18 n9 t0 154.69
R19 n10 t6 152.012
R20 n25 n24 152
R21 n34 n33 152
R22 n36 n35 152
R23 n23 n20 152
R24 n40 n19 152
R25 n42 n41 152
R26 n44 n43 152
R27 n26 t12 141.744
R28 n59 t8 119.112
R29 n182 f19 116.787
R30 n160 f13 116.787
R31 n162 f15 116.787
R32 n157 f17 116.787
R33 n102 f01 116.787
R34 n103 f03 116.787
R35 n105 f05 116.787
R36 n107 f07 116.787
R37 n109 f09 116.787
R38 n101 f11 116.787
R39 n161 n160 89.3296
R40 n104 n102 89.1508
R41 n171 n157 88.953
R42 n111 n101 88.9183
R43 n183 n182 88.8925
R44 n163 n162 88.8925
R45 n104 n103 88.8925
R46 n106 n105 88.8925
R47 n108 n107 88.8925
R48 n110 n109 88.8925
R49 n28 g02 86.1311
R50 lab n68 63.7652
R51 n47 t1 63.6316
R52 n50 t9 63.2476
R53 n29 n28 60.7192
R54 n9 t5 59.6761
R55 n10 t4 59.3856
R56 n49 n48 58.2839
R57 n28 n24 54.4201
R58 n43 n17 32.1338
R59 n43 n42 32.1338
R60 n42 n19 32.1338
R61 n23 n19 32.1338
R62 n35 n23 32.1338
R63 n35 n34 32.1338
R64 n34 n24 32.1338
R65 n11 n9 11.4107
R66 n27 n26 11.197
R67 n64 n63 9.84252
R68 n60 n59 9.67697
R69 n58 n57 9.31239
R70 n46 n45 9.3005
R71 n18 n16 9.3005
R72 n40 n39 9.3005
R73 n38 n37 9.3005
R74 n22 n21 9.3005
R75 n32 n31 9.3005
R76 n30 n29 9.3005
R77 n11 n10 9.17513
R78 n99 n96 7.3755
R79 n132 n131 6.86401
R80 n173 n155 6.42196
R81 n192 n173 5.91155
R82 n48 t3 5.3485
R83 n48 t2 5.3485
R84 n47 n46 4.89672
R85 n64 n5 4.66077
R86 n62 n6 4.65435
R87 n62 n61 4.5005
R88 n65 n64 4.5005
R89 n185 n184 4.5005
R90 n186 n185 4.5005
R91 n181 n179 4.5005
R92 n181 n180 4.5005
R93 n172 n171 4.5005
R94 n170 n156 4.5005
R95 n169 n168 4.5005
R96 n167 n158 4.5005
R97 n166 n165 4.5005
R98 n164 n159 4.5005
R99 n173 n172 3.95382
R100 n192 n191 3.92933
R101 n141 n140 3.70326
R102 lab n192 3.65907
R103 n63 n62 3.43006
R104 n112 n111 3.20063
R105 n30 n27 2.98262
R106 n97 n96 2.7505
R107 n41 n40 2.67865
R108 n40 n20 2.67865
R109 n44 n18 2.52112
R110 n37 n36 2.52112
R111 n4 n2 2.5005
R112 n33 n22 2.36358
R113 n32 n25 2.20604
R114 pin n55 2.1255
R115 n54 n15 2.1255
R116 n143 n71 2.1255
R117 n59 n58 1.88285
R118 n147 n146 1.8755
R119 n161 n159 1.5879
R120 n114 n113 1.58295
R121 n137 n74 1.438
R122 n136 n135 1.438
R123 n99 n98 1.43528
R124 n66 n2 1.16106
R125 n121 n120 1.14049
R126 n126 n125 1.0005
R127 n129 n83 0.8755
R128 n127 n83 0.8755
R129 n127 n126 0.8755
R130 n49 n47 0.863594
R131 n50 n49 0.841855
R132 n188 n187 0.830045
R133 n115 n95 0.703625
R134 n54 n13 0.7005
R135 n117 n94 0.688
R136 n184 n176 0.667818
R137 n55 n14 0.661214
R138 n189 n176 0.652042
R139 n29 n25 0.630654
R140 n5 n4 0.616851
R141 n12 n11 0.580524
R142 n110 n108 0.540885
R143 n106 n104 0.540885
R144 n149 n148 0.53175
R145 n117 n95 0.516125
R146 n146 n145 0.5005
R147 n135 n75 0.4755
R148 n33 n32 0.473115
R149 n51 n50 0.455903
R150 n139 n138 0.4255
R151 n108 n106 0.413962
R152 n138 n137 0.4005
R153 n115 n114 0.391125
R154 n111 n110 0.388567
R155 n100 n97 0.387405
R156 n2 n1 0.3755
R157 n98 n95 0.3755
R158 n114 n96 0.3755
R159 n137 n136 0.3755
R160 n190 n189 0.344518
R161 n148 n142 0.34425
R162 n145 n144 0.34425
R163 n57 pin 0.340326
R164 n153 n71 0.31925
R165 n1 n0 0.317808
R166 n45 n44 0.315577
R167 n36 n22 0.315577
R168 n116 n93 0.285856
R169 n128 n84 0.272643
R170 n76 n74 0.271333
R171 n52 n51 0.268686
R172 pin n13 0.2505
R173 n14 n8 0.2505
R174 n188 n175 0.2505
R175 n137 n75 0.2505
R176 n119 n94 0.2505
R177 n147 n143 0.2505
R178 n146 n142 0.2505
R179 n131 n130 0.23175
R180 n139 n74 0.226043
R181 n66 n65 0.213992
R182 n67 n66 0.208078
R183 n89 n88 0.198417
R184 n46 n16 0.196152
R185 n39 n16 0.196152
R186 n39 n38 0.196152
R187 n38 n21 0.196152
R188 n31 n21 0.196152
R189 n31 n30 0.196152
R190 n189 n188 0.193682
R191 n55 n54 0.188
R192 n179 n178 0.188
R193 n135 n134 0.188
R194 n70 n69 0.188
R195 n54 n53 0.187203
R196 n78 n77 0.179071
R197 n91 n90 0.177583
R198 n120 n93 0.176981
R199 n92 n91 0.174005
R200 n122 n121 0.164919
R201 n41 n18 0.158038
R202 n37 n20 0.158038
R203 n123 n122 0.15675
R204 n144 n142 0.15675
R205 n80 n79 0.153929
R206 n133 n132 0.152286
R207 n79 n76 0.152286
R208 n53 n52 0.149171
R209 n120 n119 0.145919
R210 n151 n150 0.142167
R211 n88 n87 0.141125
R212 n119 n118 0.140035
R213 n117 n116 0.140035
R214 n154 n153 0.139389
R215 n13 n6 0.139166
R216 n124 n123 0.1305
R217 n51 n8 0.130026
R218 n4 n0 0.1255
R219 n187 n186 0.1255
R220 n91 n88 0.1255
R221 n122 n89 0.1255
R222 n131 n81 0.122939
R223 n129 n128 0.116241
R224 n136 n76 0.113595
R225 n87 n85 0.1105
R226 n187 n178 0.109875
R227 n90 n84 0.109875
R228 n134 n77 0.107643
R229 n72 n71 0.10675
R230 n148 n147 0.10675
R231 n163 n161 0.103853
R232 n138 n73 0.1005
R233 n118 n93 0.0992449
R234 n126 n86 0.0987143
R235 n100 n99 0.0957381
R236 n155 n154 0.0948802
R237 n65 n3 0.09425
R238 n79 n77 0.0897857
R239 n133 n78 0.0897857
R240 n116 n115 0.0877093
R241 n90 n87 0.0864375
R242 n123 n88 0.0864375
R243 n186 n174 0.0851354
R244 n152 n70 0.0838333
R245 n61 n60 0.0793043
R246 n132 n80 0.0770809
R247 n153 n152 0.0768889
R248 n150 n72 0.0768889
R249 n172 n156 0.0750614
R250 n168 n156 0.0750614
R251 n168 n167 0.0750614
R252 n167 n166 0.0750614
R253 n166 n159 0.0750614
R254 n134 n133 0.0719286
R255 n86 n81 0.0699444
R256 n151 n69 0.0662895
R257 n171 n170 0.0658846
R258 n170 n169 0.0658846
R259 n169 n158 0.0658846
R260 n165 n158 0.0658846
R261 n165 n164 0.0658846
R262 n57 n7 0.0656124
R263 n125 n124 0.0653148
R264 n180 n174 0.0650833
R265 n145 n143 0.0650161
R266 n68 n0 0.063
R267 n191 n174 0.063
R268 n75 n73 0.063
R269 n112 n100 0.063
R270 n149 n141 0.063
R271 n152 n72 0.063
R272 n191 n190 0.0621186
R273 n180 n175 0.0609167
R274 n121 n92 0.0606605
R275 n98 n94 0.0602826
R276 n130 n82 0.0596819
R277 n60 n8 0.0573182
R278 n5 n3 0.0525351
R279 n190 n175 0.0517042
R280 n125 n85 0.0514259
R281 n83 n82 0.0498979
R282 n150 n149 0.0491111
R283 n136 n77 0.048119
R284 n128 n127 0.0467963
R285 n15 n14 0.0459545
R286 n52 n15 0.0459545
R287 n82 n81 0.0385977
R288 n118 n117 0.0353837
R289 n185 n183 0.0322308
R290 n183 n181 0.0322308
R291 n113 n97 0.0293291
R292 n177 n176 0.0284758
R293 n86 n83 0.0272857
R294 n164 n163 0.0264615
R295 n3 n2 0.0255
R296 n154 n70 0.0255
R297 n152 n151 0.0255
R298 n61 n7 0.0249565
R299 n155 n69 0.0248037
R300 n96 n95 0.0232273
R301 n140 n73 0.0222242
R302 n140 n139 0.0210225
R303 n127 n85 0.0190185
R304 n55 n7 0.0183571
R305 n144 n141 0.0173269
R306 n80 n78 0.0170833
R307 n184 n178 0.016125
R308 n85 n84 0.0155
R309 n124 n87 0.0155
R310 n92 n89 0.0151114
R311 n113 n112 0.0140173
R312 n67 n1 0.0138859
R313 n188 n177 0.0118636
R314 n53 n6 0.0111581
R315 n179 n177 0.00902273
R316 n130 n129 0.00744444
R317 n147 n72 0.00675
R318 n68 n67 0.00515523
RP1 t10 m1 1932
RP2 t8 m1 702.4
C1 m1 0 1.41e-18
C2 m1 0 1.343e-17
C3 m1 0 2.88e-18
C4 m1 0 1.81e-18
C5 m1 0 2.14e-18
C6 m1 0 2.9225e-16
C7 m1 0 1.289e-17
C8 lab m1 2.191e-17
C9 m1 0 4.243e-17
C10 m1 0 6.01e-18
C11 m1 0 7.063e-17
C12 m1 0 1.035e-17
C13 lab 0 1.84204e-14
C14 m1 0 2.397e-17
C15 n0 0 3.82e-18
C16 n1 0 5.63e-18
C17 n2 0 1.42e-18
C18 n3 0 1.529e-17
C19 n4 0 2.58e-18
C20 n5 0 1.788e-17
C21 n6 0 2.516e-17
C22 n7 0 9.02e-18
C23 n8 0 3.15e-18
C24 t8 0 1.0404e-16
C25 t10 0 2.0552e-16
C26 t0 0 2.7159e-16
C27 t5 0 1.3158e-16
C28 n9 0 3.3285e-16
C29 t6 0 2.8604e-16
C30 t4 0 1.3171e-16
C31 n10 0 3.3208e-16
C32 n11 0 4.0548e-16
C33 n12 0 7.6073e-16
C34 n13 0 4.44e-18
C35 n14 0 2.33e-18
C36 n16 0 2.841e-17
C37 n17 0 3.0773e-16
C38 n18 0 9.479e-17
C39 n19 0 5.95e-17
C40 n20 0 1.0036e-16
C41 n21 0 2.841e-17
C42 n22 0 9.479e-17
C43 n23 0 5.95e-17
C44 n24 0 8.778e-17
C45 n25 0 1.0036e-16
C46 g01 0 2.609e-16
C47 g03 0 4.769e-16
C48 t12 0 3.2636e-16
C49 n26 0 5.3004e-16
C50 n27 0 1.45639e-15
C51 g02 0 3.1002e-16
C52 n28 0 1.0008e-15
C53 n29 0 2.8992e-16
C54 n30 0 2.3216e-16
C55 n31 0 2.841e-17
C56 n32 0 9.479e-17
C57 n33 0 1.0036e-16
C58 n34 0 5.95e-17
C59 n35 0 5.95e-17
C60 n36 0 1.0036e-16
C61 n37 0 9.479e-17
C62 n38 0 2.841e-17
C63 n39 0 2.841e-17
C64 n40 0 1.8957e-16
C65 n41 0 1.0036e-16
C66 n42 0 5.95e-17
C67 n43 0 5.95e-17
C68 n44 0 1.0036e-16
C69 n45 0 4.51e-17
C70 n46 0 3.6983e-16
C71 t1 0 6.5011e-16
C72 n47 0 1.08739e-15
C73 t3 0 1.2009e-16
C74 t2 0 1.2009e-16
C75 n48 0 4.8412e-16
C76 n49 0 7.4376e-16
C77 t9 0 6.5419e-16
C78 n50 0 7.8918e-16
C79 n51 0 2.745e-17
C80 n52 0 4.22e-18
C81 n53 0 3.5e-18
C82 n54 0 1.19e-18
C83 n55 0 1.45e-18
C84 n58 0 2.825e-16
C85 n59 0 1.4292e-16
C86 n60 0 8.32e-18
C87 n61 0 7.5e-18
C88 n62 0 3.6024e-16
C89 t7 0 3.543e-17
C90 n63 0 1.1739e-15
C91 n64 0 7.9003e-16
C92 n65 0 1.93e-17
C93 n66 0 7.86e-18
C94 n67 0 2.57e-18
C95 n68 0 3.76482e-15
C96 n69 0 4.76e-18
C97 n70 0 1.06e-18
C98 n71 0 2.2e-18
C99 n72 0 3.09e-18
C100 n73 0 1.204e-17
C101 n75 0 7.21e-18
C102 n76 0 5.4e-18
C103 n77 0 4.14e-18
C104 n78 0 3.69e-18
C105 n79 0 6.23e-18
C106 n80 0 8.26e-18
C107 n81 0 3.71e-18
C108 n82 0 1.66e-18
C109 n84 0 4.91e-18
C110 n85 0 4.41e-18
C111 n86 0 1.34e-18
C112 n87 0 4.67e-18
C113 n88 0 3.59e-18
C114 n89 0 3.93e-18
C115 n90 0 3.21e-18
C116 n91 0 5.64e-18
C117 n92 0 9.64e-18
C118 n93 0 2.653e-17
C119 n94 0 3.14e-18
C120 n95 0 9.28e-18
C121 n96 0 6.95e-18
C122 n97 0 6.73e-18
C123 n98 0 9.66e-18
C124 n99 0 3.77e-18
C125 n100 0 8.22e-18
C126 f11 0 7.5884e-16
C127 f12 0 1.92918e-15
C128 n101 0 2.67258e-15
C129 f01 0 7.5884e-16
C130 f02 0 1.92918e-15
C131 n102 0 2.67776e-15
C132 f03 0 7.5884e-16
C133 f04 0 1.92918e-15
C134 n103 0 2.67228e-15
C135 n104 0 2.70665e-15
C136 f05 0 7.5884e-16
C137 f06 0 1.92918e-15
C138 n105 0 2.67228e-15
C139 n106 0 1.49657e-15
C140 f07 0 7.5884e-16
C141 f08 0 1.92918e-15
C142 n107 0 2.67228e-15
C143 n108 0 1.49657e-15
C144 f09 0 7.5884e-16
C145 f10 0 1.92918e-15
C146 n109 0 2.67228e-15
C147 n110 0 1.48285e-15
C148 n111 0 2.11239e-15
C149 n112 0 1.67212e-15
C150 n113 0 6.42e-18
C151 n114 0 1.35e-17
C152 n115 0 1.568e-17
C153 n116 0 2.33e-17
C154 n117 0 1.371e-17
C155 n118 0 1.608e-17
C156 n119 0 2.257e-17
C157 n120 0 1.3224e-16
C158 n121 0 1.7775e-16
C159 n122 0 4.51e-18
C160 n123 0 7.48e-18
C161 n124 0 7.73e-18
C162 n125 0 2.91e-18
C163 n126 0 1.56e-18
C164 n127 0 1.67e-18
C165 n128 0 8.52e-18
C166 n129 0 2.37e-18
C167 n130 0 8.88e-18
C168 n131 0 6.2248e-16
C169 n132 0 6.4556e-16
C170 n133 0 4.5e-18
C171 n134 0 2.73e-18
C172 n136 0 2.68e-18
C173 n138 0 2.08e-18
C174 n139 0 3.16e-18
C175 n140 0 1.766e-16
C176 n141 0 1.6989e-16
C177 n143 0 2.21e-18
C178 n144 0 1.84e-18
C179 n145 0 7.61e-18
C180 n147 0 1.61e-18
C181 n148 0 1.94e-18
C182 n149 0 1.63e-18
C183 n150 0 3.38e-18
C184 n151 0 3.56e-18
C185 n152 0 2.38e-18
C186 n153 0 5.9e-18
C187 n154 0 5.86e-18
C188 n155 0 5.4908e-16
C189 n156 0 6.65e-17
C190 f17 0 7.5884e-16
C191 f18 0 1.92918e-15
C192 n157 0 2.67299e-15
C193 n158 0 7.583e-17
C194 n159 0 2.489e-16
C195 f13 0 7.5884e-16
C196 f14 0 1.92918e-15
C197 n160 0 2.67851e-15
C198 n161 0 1.57475e-15
C199 f15 0 7.5884e-16
C200 f16 0 1.92918e-15
C201 n162 0 2.67228e-15
C202 n163 0 1.03434e-15
C203 n164 0 5.297e-17
C204 n165 0 7.583e-17
C205 n166 0 6.65e-17
C206 n167 0 6.65e-17
C207 n168 0 6.65e-17
C208 n169 0 7.583e-17
C209 n170 0 7.583e-17
C210 n171 0 1.1234e-15
C211 n172 0 5.3026e-15
C212 n173 0 2.43424e-15
C213 n174 0 5.095e-17
C214 n175 0 2.219e-17
C215 n176 0 8.24e-18
C216 n177 0 3.69e-18
C217 n178 0 1.685e-17
C218 n179 0 1.302e-17
C219 n180 0 1.544e-17
C220 n181 0 5.408e-17
C221 f19 0 7.5884e-16
C222 f20 0 1.92918e-15
C223 n182 0 2.67228e-15
C224 n183 0 9.8026e-16
C225 n184 0 1.272e-17
C226 n185 0 5.408e-17
C227 n186 0 2.001e-17
C228 n187 0 1.167e-17
C229 n188 0 1.807e-17
C230 n189 0 4.065e-17
C231 n190 0 3.753e-17
C232 n191 0 1.62969e-15
C233 n192 0 2.01653e-15
CG_f01 f01 0 7.788e-15
CG_f02 f02 0 7.788e-15
CG_f03 f03 0 7.788e-15
CG_f04 f04 0 7.788e-15
CG_f05 f05 0 7.788e-15
CG_f06 f06 0 7.788e-15
CG_f07 f07 0 7.788e-15
CG_f08 f08 0 7.788e-15
CG_f09 f09 0 7.788e-15
CG_f10 f10 0 7.788e-15
CG_f11 f11 0 7.788e-15
CG_f12 f12 0 7.788e-15
CG_f13 f13 0 7.788e-15
CG_f14 f14 0 7.788e-15
CG_f15 f15 0 7.788e-15
CG_f16 f16 0 7.788e-15
CG_f17 f17 0 7.788e-15
CG_f18 f18 0 7.788e-15
CG_f19 f19 0 7.788e-15
CG_f20 f20 0 7.788e-15
CG_g01 g01 0 2.398e-15
CG_g02 g02 0 7.504e-15
CG_g03 g03 0 4.013e-15
.ends pu_h_n2
*
