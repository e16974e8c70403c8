.subckt keyram_array BL0 BLB0 WL0 VDDA VSS
Cw0 BL0 xc0_0_q 9.5e-17
Cw1 BLB0 xc0_0_qb 9.5e-17
Cw2 BL1 xc0_1_q 9.5e-17
Cw3 BLB1 xc0_1_qb 9.5e-17
Cw4 BL2 xc0_2_q 9.5e-17
Cw5 BLB2 xc0_2_qb 9.5e-17
Cw6 BL3 xc0_3_q 9.5e-17
Cw7 BLB3 xc0_3_qb 9.5e-17
Cw8 BL4 xc0_4_q 9.5e-17
Cw9 BLB4 xc0_4_qb 9.5e-17
Cw10 BL5 xc0_5_q 9.5e-17
Cw11 BLB5 xc0_5_qb 9.5e-17
Cw12 BL6 xc0_6_q 9.5e-17
Cw13 BLB6 xc0_6_qb 9.5e-17
Cw14 BL7 xc0_7_q 9.5e-17
Cw15 BLB7 xc0_7_qb 9.5e-17
Cw16 BL8 xc0_8_q 9.5e-17
Cw17 BLB8 xc0_8_qb 9.5e-17
Cw18 BL9 xc0_9_q 9.5e-17
Cw19 BLB9 xc0_9_qb 9.5e-17
Cw20 BL10 xc0_10_q 9.5e-17
Cw21 BLB10 xc0_10_qb 9.5e-17
Cw22 BL11 xc0_11_q 9.5e-17
Cw23 BLB11 xc0_11_qb 9.5e-17
Cw24 BL12 xc0_12_q 9.5e-17
Cw25 BLB12 xc0_12_qb 9.5e-17
Cw26 BL13 xc0_13_q 9.5e-17
Cw27 BLB13 xc0_13_qb 9.5e-17
Cw28 BL14 xc0_14_q 9.5e-17
Cw29 BLB14 xc0_14_qb 9.5e-17
Cw30 BL15 xc0_15_q 9.5e-17
Cw31 BLB15 xc0_15_qb 9.5e-17
Cw32 BL0 xc1_0_q 9.5e-17
Cw33 BLB0 xc1_0_qb 9.5e-17
Cw34 BL1 xc1_1_q 9.5e-17
Cw35 BLB1 xc1_1_qb 9.5e-17
Cw36 BL2 xc1_2_q 9.5e-17
Cw37 BLB2 xc1_2_qb 9.5e-17
Cw38 BL3 xc1_3_q 9.5e-17
Cw39 BLB3 xc1_3_qb 9.5e-17
Cw40 BL4 xc1_4_q 9.5e-17
Cw41 BLB4 xc1_4_qb 9.5e-17
Cw42 BL5 xc1_5_q 9.5e-17
Cw43 BLB5 xc1_5_qb 9.5e-17
Cw44 BL6 xc1_6_q 9.5e-17
Cw45 BLB6 xc1_6_qb 9.5e-17
Cw46 BL7 xc1_7_q 9.5e-17
Cw47 BLB7 xc1_7_qb 9.5e-17
Cw48 BL8 xc1_8_q 9.5e-17
Cw49 BLB8 xc1_8_qb 9.5e-17
Cw50 BL9 xc1_9_q 9.5e-17
Cw51 BLB9 xc1_9_qb 9.5e-17
Cw52 BL10 xc1_10_q 9.5e-17
Cw53 BLB10 xc1_10_qb 9.5e-17
Cw54 BL11 xc1_11_q 9.5e-17
Cw55 BLB11 xc1_11_qb 9.5e-17
Cw56 BL12 xc1_12_q 9.5e-17
Cw57 BLB12 xc1_12_qb 9.5e-17
Cw58 BL13 xc1_13_q 9.5e-17
Cw59 BLB13 xc1_13_qb 9.5e-17
Cw60 BL14 xc1_14_q 9.5e-17
Cw61 BLB14 xc1_14_qb 9.5e-17
Cw62 BL15 xc1_15_q 9.5e-17
Cw63 BLB15 xc1_15_qb 9.5e-17
Cw64 BL0 xc2_0_q 9.5e-17
Cw65 BLB0 xc2_0_qb 9.5e-17
Cw66 BL1 xc2_1_q 9.5e-17
Cw67 BLB1 xc2_1_qb 9.5e-17
Cw68 BL2 xc2_2_q 9.5e-17
Cw69 BLB2 xc2_2_qb 9.5e-17
Cw70 BL3 xc2_3_q 9.5e-17
Cw71 BLB3 xc2_3_qb 9.5e-17
Cw72 BL4 xc2_4_q 9.5e-17
Cw73 BLB4 xc2_4_qb 9.5e-17
Cw74 BL5 xc2_5_q 9.5e-17
Cw75 BLB5 xc2_5_qb 9.5e-17
Cw76 BL6 xc2_6_q 9.5e-17
Cw77 BLB6 xc2_6_qb 9.5e-17
Cw78 BL7 xc2_7_q 9.5e-17
Cw79 BLB7 xc2_7_qb 9.5e-17
Cw80 BL8 xc2_8_q 9.5e-17
Cw81 BLB8 xc2_8_qb 9.5e-17
Cw82 BL9 xc2_9_q 9.5e-17
Cw83 BLB9 xc2_9_qb 9.5e-17
Cw84 BL10 xc2_10_q 9.5e-17
Cw85 BLB10 xc2_10_qb 9.5e-17
Cw86 BL11 xc2_11_q 9.5e-17
Cw87 BLB11 xc2_11_qb 9.5e-17
Cw88 BL12 xc2_12_q 9.5e-17
Cw89 BLB12 xc2_12_qb 9.5e-17
Cw90 BL13 xc2_13_q 9.5e-17
Cw91 BLB13 xc2_13_qb 9.5e-17
Cw92 BL14 xc2_14_q 9.5e-17
Cw93 BLB14 xc2_14_qb 9.5e-17
Cw94 BL15 xc2_15_q 9.5e-17
Cw95 BLB15 xc2_15_qb 9.5e-17
Cw96 BL0 xc3_0_q 9.5e-17
Cw97 BLB0 xc3_0_qb 9.5e-17
Cw98 BL1 xc3_1_q 9.5e-17
Cw99 BLB1 xc3_1_qb 9.5e-17
Cw100 BL2 xc3_2_q 9.5e-17
Cw101 BLB2 xc3_2_qb 9.5e-17
Cw102 BL3 xc3_3_q 9.5e-17
Cw103 BLB3 xc3_3_qb 9.5e-17
Cw104 BL4 xc3_4_q 9.5e-17
Cw105 BLB4 xc3_4_qb 9.5e-17
Cw106 BL5 xc3_5_q 9.5e-17
Cw107 BLB5 xc3_5_qb 9.5e-17
Cw108 BL6 xc3_6_q 9.5e-17
Cw109 BLB6 xc3_6_qb 9.5e-17
Cw110 BL7 xc3_7_q 9.5e-17
Cw111 BLB7 xc3_7_qb 9.5e-17
Cw112 BL8 xc3_8_q 9.5e-17
Cw113 BLB8 xc3_8_qb 9.5e-17
Cw114 BL9 xc3_9_q 9.5e-17
Cw115 BLB9 xc3_9_qb 9.5e-17
Cw116 BL10 xc3_10_q 9.5e-17
Cw117 BLB10 xc3_10_qb 9.5e-17
Cw118 BL11 xc3_11_q 9.5e-17
Cw119 BLB11 xc3_11_qb 9.5e-17
Cw120 BL12 xc3_12_q 9.5e-17
Cw121 BLB12 xc3_12_qb 9.5e-17
Cw122 BL13 xc3_13_q 9.5e-17
Cw123 BLB13 xc3_13_qb 9.5e-17
Cw124 BL14 xc3_14_q 9.5e-17
Cw125 BLB14 xc3_14_qb 9.5e-17
Cw126 BL15 xc3_15_q 9.5e-17
Cw127 BLB15 xc3_15_qb 9.5e-17
Cw128 BL0 xc4_0_q 9.5e-17
Cw129 BLB0 xc4_0_qb 9.5e-17
Cw130 BL1 xc4_1_q 9.5e-17
Cw131 BLB1 xc4_1_qb 9.5e-17
Cw132 BL2 xc4_2_q 9.5e-17
Cw133 BLB2 xc4_2_qb 9.5e-17
Cw134 BL3 xc4_3_q 9.5e-17
Cw135 BLB3 xc4_3_qb 9.5e-17
Cw136 BL4 xc4_4_q 9.5e-17
Cw137 BLB4 xc4_4_qb 9.5e-17
Cw138 BL5 xc4_5_q 9.5e-17
Cw139 BLB5 xc4_5_qb 9.5e-17
Cw140 BL6 xc4_6_q 9.5e-17
Cw141 BLB6 xc4_6_qb 9.5e-17
Cw142 BL7 xc4_7_q 9.5e-17
Cw143 BLB7 xc4_7_qb 9.5e-17
Cw144 BL8 xc4_8_q 9.5e-17
Cw145 BLB8 xc4_8_qb 9.5e-17
Cw146 BL9 xc4_9_q 9.5e-17
Cw147 BLB9 xc4_9_qb 9.5e-17
Cw148 BL10 xc4_10_q 9.5e-17
Cw149 BLB10 xc4_10_qb 9.5e-17
Cw150 BL11 xc4_11_q 9.5e-17
Cw151 BLB11 xc4_11_qb 9.5e-17
Cw152 BL12 xc4_12_q 9.5e-17
Cw153 BLB12 xc4_12_qb 9.5e-17
Cw154 BL13 xc4_13_q 9.5e-17
Cw155 BLB13 xc4_13_qb 9.5e-17
Cw156 BL14 xc4_14_q 9.5e-17
Cw157 BLB14 xc4_14_qb 9.5e-17
Cw158 BL15 xc4_15_q 9.5e-17
Cw159 BLB15 xc4_15_qb 9.5e-17
Cw160 BL0 xc5_0_q 9.5e-17
Cw161 BLB0 xc5_0_qb 9.5e-17
Cw162 BL1 xc5_1_q 9.5e-17
Cw163 BLB1 xc5_1_qb 9.5e-17
Cw164 BL2 xc5_2_q 9.5e-17
Cw165 BLB2 xc5_2_qb 9.5e-17
Cw166 BL3 xc5_3_q 9.5e-17
Cw167 BLB3 xc5_3_qb 9.5e-17
Cw168 BL4 xc5_4_q 9.5e-17
Cw169 BLB4 xc5_4_qb 9.5e-17
Cw170 BL5 xc5_5_q 9.5e-17
Cw171 BLB5 xc5_5_qb 9.5e-17
Cw172 BL6 xc5_6_q 9.5e-17
Cw173 BLB6 xc5_6_qb 9.5e-17
Cw174 BL7 xc5_7_q 9.5e-17
Cw175 BLB7 xc5_7_qb 9.5e-17
Cw176 BL8 xc5_8_q 9.5e-17
Cw177 BLB8 xc5_8_qb 9.5e-17
Cw178 BL9 xc5_9_q 9.5e-17
Cw179 BLB9 xc5_9_qb 9.5e-17
Cw180 BL10 xc5_10_q 9.5e-17
Cw181 BLB10 xc5_10_qb 9.5e-17
Cw182 BL11 xc5_11_q 9.5e-17
Cw183 BLB11 xc5_11_qb 9.5e-17
Cw184 BL12 xc5_12_q 9.5e-17
Cw185 BLB12 xc5_12_qb 9.5e-17
Cw186 BL13 xc5_13_q 9.5e-17
Cw187 BLB13 xc5_13_qb 9.5e-17
Cw188 BL14 xc5_14_q 9.5e-17
Cw189 BLB14 xc5_14_qb 9.5e-17
Cw190 BL15 xc5_15_q 9.5e-17
Cw191 BLB15 xc5_15_qb 9.5e-17
Cw192 BL0 xc6_0_q 9.5e-17
Cw193 BLB0 xc6_0_qb 9.5e-17
Cw194 BL1 xc6_1_q 9.5e-17
Cw195 BLB1 xc6_1_qb 9.5e-17
Cw196 BL2 xc6_2_q 9.5e-17
Cw197 BLB2 xc6_2_qb 9.5e-17
Cw198 BL3 xc6_3_q 9.5e-17
Cw199 BLB3 xc6_3_qb 9.5e-17
Cw200 BL4 xc6_4_q 9.5e-17
Cw201 BLB4 xc6_4_qb 9.5e-17
Cw202 BL5 xc6_5_q 9.5e-17
Cw203 BLB5 xc6_5_qb 9.5e-17
Cw204 BL6 xc6_6_q 9.5e-17
Cw205 BLB6 xc6_6_qb 9.5e-17
Cw206 BL7 xc6_7_q 9.5e-17
Cw207 BLB7 xc6_7_qb 9.5e-17
Cw208 BL8 xc6_8_q 9.5e-17
Cw209 BLB8 xc6_8_qb 9.5e-17
Cw210 BL9 xc6_9_q 9.5e-17
Cw211 BLB9 xc6_9_qb 9.5e-17
Cw212 BL10 xc6_10_q 9.5e-17
Cw213 BLB10 xc6_10_qb 9.5e-17
Cw214 BL11 xc6_11_q 9.5e-17
Cw215 BLB11 xc6_11_qb 9.5e-17
Cw216 BL12 xc6_12_q 9.5e-17
Cw217 BLB12 xc6_12_qb 9.5e-17
Cw218 BL13 xc6_13_q 9.5e-17
Cw219 BLB13 xc6_13_qb 9.5e-17
Cw220 BL14 xc6_14_q 9.5e-17
Cw221 BLB14 xc6_14_qb 9.5e-17
Cw222 BL15 xc6_15_q 9.5e-17
Cw223 BLB15 xc6_15_qb 9.5e-17
Cw224 BL0 xc7_0_q 9.5e-17
Cw225 BLB0 xc7_0_qb 9.5e-17
Cw226 BL1 xc7_1_q 9.5e-17
Cw227 BLB1 xc7_1_qb 9.5e-17
Cw228 BL2 xc7_2_q 9.5e-17
Cw229 BLB2 xc7_2_qb 9.5e-17
Cw230 BL3 xc7_3_q 9.5e-17
Cw231 BLB3 xc7_3_qb 9.5e-17
Cw232 BL4 xc7_4_q 9.5e-17
Cw233 BLB4 xc7_4_qb 9.5e-17
Cw234 BL5 xc7_5_q 9.5e-17
Cw235 BLB5 xc7_5_qb 9.5e-17
Cw236 BL6 xc7_6_q 9.5e-17
Cw237 BLB6 xc7_6_qb 9.5e-17
Cw238 BL7 xc7_7_q 9.5e-17
Cw240 BL8 xc7_8_q 9.5e-17
Cw241 BLB8 xc7_8_qb 9.5e-17
Cw242 BL9 xc7_9_q 9.5e-17
Cw243 BLB9 xc7_9_qb 9.5e-17
Cw244 BL10 xc7_10_q 9.5e-17
Cw245 BLB10 xc7_10_qb 9.5e-17
Cw246 BL11 xc7_11_q 9.5e-17
Cw247 BLB11 xc7_11_qb 9.5e-17
Cw248 BL12 xc7_12_q 9.5e-17
Cw249 BLB12 xc7_12_qb 9.5e-17
Cw250 BL13 xc7_13_q 9.5e-17
Cw251 BLB13 xc7_13_qb 9.5e-17
Cw252 BL14 xc7_14_q 9.5e-17
Cw253 BLB14 xc7_14_qb 9.5e-17
Cw254 BL15 xc7_15_q 9.5e-17
Cw255 BLB15 xc7_15_qb 9.5e-17
Cw256 BL0 xc8_0_q 9.5e-17
Cw257 BLB0 xc8_0_qb 9.5e-17
Cw258 BL1 xc8_1_q 9.5e-17
Cw259 BLB1 xc8_1_qb 9.5e-17
Cw260 BL2 xc8_2_q 9.5e-17
Cw261 BLB2 xc8_2_qb 9.5e-17
Cw262 BL3 xc8_3_q 9.5e-17
Cw263 BLB3 xc8_3_qb 9.5e-17
Cw264 BL4 xc8_4_q 9.5e-17
Cw265 BLB4 xc8_4_qb 9.5e-17
Cw266 BL5 xc8_5_q 9.5e-17
Cw267 BLB5 xc8_5_qb 9.5e-17
Cw268 BL6 xc8_6_q 9.5e-17
Cw269 BLB6 xc8_6_qb 9.5e-17
Cw270 BL7 xc8_7_q 9.5e-17
Cw271 BLB7 xc8_7_qb 9.5e-17
Cw272 BL8 xc8_8_q 9.5e-17
Cw273 BLB8 xc8_8_qb 9.5e-17
Cw274 BL9 xc8_9_q 9.5e-17
Cw275 BLB9 xc8_9_qb 9.5e-17
Cw276 BL10 xc8_10_q 9.5e-17
Cw277 BLB10 xc8_10_qb 9.5e-17
Cw278 BL11 xc8_11_q 9.5e-17
Cw279 BLB11 xc8_11_qb 9.5e-17
Cw280 BL12 xc8_12_q 9.5e-17
Cw281 BLB12 xc8_12_qb 9.5e-17
Cw282 BL13 xc8_13_q 9.5e-17
Cw283 BLB13 xc8_13_qb 9.5e-17
Cw284 BL14 xc8_14_q 9.5e-17
Cw285 BLB14 xc8_14_qb 9.5e-17
Cw286 BL15 xc8_15_q 9.5e-17
Cw287 BLB15 xc8_15_qb 9.5e-17
Cw288 BL0 xc9_0_q 9.5e-17
Cw289 BLB0 xc9_0_qb 9.5e-17
Cw290 BL1 xc9_1_q 9.5e-17
Cw291 BLB1 xc9_1_qb 9.5e-17
Cw292 BL2 xc9_2_q 9.5e-17
Cw293 BLB2 xc9_2_qb 9.5e-17
Cw294 BL3 xc9_3_q 9.5e-17
Cw295 BLB3 xc9_3_qb 9.5e-17
Cw296 BL4 xc9_4_q 9.5e-17
Cw297 BLB4 xc9_4_qb 9.5e-17
Cw298 BL5 xc9_5_q 9.5e-17
Cw299 BLB5 xc9_5_qb 9.5e-17
Cw300 BL6 xc9_6_q 9.5e-17
Cw301 BLB6 xc9_6_qb 9.5e-17
Cw302 BL7 xc9_7_q 9.5e-17
Cw303 BLB7 xc9_7_qb 9.5e-17
Cw304 BL8 xc9_8_q 9.5e-17
Cw305 BLB8 xc9_8_qb 9.5e-17
Cw306 BL9 xc9_9_q 9.5e-17
Cw307 BLB9 xc9_9_qb 9.5e-17
Cw308 BL10 xc9_10_q 9.5e-17
Cw309 BLB10 xc9_10_qb 9.5e-17
Cw310 BL11 xc9_11_q 9.5e-17
Cw311 BLB11 xc9_11_qb 9.5e-17
Cw312 BL12 xc9_12_q 9.5e-17
Cw313 BLB12 xc9_12_qb 9.5e-17
Cw314 BL13 xc9_13_q 9.5e-17
Cw315 BLB13 xc9_13_qb 9.5e-17
Cw316 BL14 xc9_14_q 9.5e-17
Cw317 BLB14 xc9_14_qb 9.5e-17
Cw318 BL15 xc9_15_q 9.5e-17
Cw319 BLB15 xc9_15_qb 9.5e-17
Cw320 BL0 xc10_0_q 9.5e-17
Cw321 BLB0 xc10_0_qb 9.5e-17
Cw322 BL1 xc10_1_q 9.5e-17
Cw323 BLB1 xc10_1_qb 9.5e-17
Cw324 BL2 xc10_2_q 9.5e-17
Cw325 BLB2 xc10_2_qb 9.5e-17
Cw326 BL3 xc10_3_q 9.5e-17
Cw327 BLB3 xc10_3_qb 9.5e-17
Cw328 BL4 xc10_4_q 9.5e-17
Cw329 BLB4 xc10_4_qb 9.5e-17
Cw330 BL5 xc10_5_q 9.5e-17
Cw331 BLB5 xc10_5_qb 9.5e-17
Cw332 BL6 xc10_6_q 9.5e-17
Cw333 BLB6 xc10_6_qb 9.5e-17
Cw334 BL7 xc10_7_q 9.5e-17
Cw335 BLB7 xc10_7_qb 9.5e-17
Cw336 BL8 xc10_8_q 9.5e-17
Cw337 BLB8 xc10_8_qb 9.5e-17
Cw338 BL9 xc10_9_q 9.5e-17
Cw339 BLB9 xc10_9_qb 9.5e-17
Cw340 BL10 xc10_10_q 9.5e-17
Cw341 BLB10 xc10_10_qb 9.5e-17
Cw342 BL11 xc10_11_q 9.5e-17
Cw343 BLB11 xc10_11_qb 9.5e-17
Cw344 BL12 xc10_12_q 9.5e-17
Cw345 BLB12 xc10_12_qb 9.5e-17
Cw346 BL13 xc10_13_q 9.5e-17
Cw347 BLB13 xc10_13_qb 9.5e-17
Cw348 BL14 xc10_14_q 9.5e-17
Cw349 BLB14 xc10_14_qb 9.5e-17
Cw350 BL15 xc10_15_q 9.5e-17
Cw351 BLB15 xc10_15_qb 9.5e-17
Cw352 BL0 xc11_0_q 9.5e-17
Cw353 BLB0 xc11_0_qb 9.5e-17
Cw354 BL1 xc11_1_q 9.5e-17
Cw355 BLB1 xc11_1_qb 9.5e-17
Cw356 BL2 xc11_2_q 9.5e-17
Cw357 BLB2 xc11_2_qb 9.5e-17
Cw358 BL3 xc11_3_q 9.5e-17
Cw359 BLB3 xc11_3_qb 9.5e-17
Cw360 BL4 xc11_4_q 9.5e-17
Cw361 BLB4 xc11_4_qb 9.5e-17
Cw362 BL5 xc11_5_q 9.5e-17
Cw363 BLB5 xc11_5_qb 9.5e-17
Cw364 BL6 xc11_6_q 9.5e-17
Cw365 BLB6 xc11_6_qb 9.5e-17
Cw366 BL7 xc11_7_q 9.5e-17
Cw367 BLB7 xc11_7_qb 9.5e-17
Cw368 BL8 xc11_8_q 9.5e-17
Cw369 BLB8 xc11_8_qb 9.5e-17
Cw370 BL9 xc11_9_q 9.5e-17
Cw371 BLB9 xc11_9_qb 9.5e-17
Cw372 BL10 xc11_10_q 9.5e-17
Cw373 BLB10 xc11_10_qb 9.5e-17
Cw374 BL11 xc11_11_q 9.5e-17
Cw375 BLB11 xc11_11_qb 9.5e-17
Cw376 BL12 xc11_12_q 9.5e-17
Cw377 BLB12 xc11_12_qb 9.5e-17
Cw378 BL13 xc11_13_q 9.5e-17
Cw379 BLB13 xc11_13_qb 9.5e-17
Cw380 BL14 xc11_14_q 9.5e-17
Cw381 BLB14 xc11_14_qb 9.5e-17
Cw382 BL15 xc11_15_q 9.5e-17
Cw383 BLB15 xc11_15_qb 9.5e-17
Cw384 BL0 xc12_0_q 9.5e-17
Cw385 BLB0 xc12_0_qb 9.5e-17
Cw386 BL1 xc12_1_q 9.5e-17
Cw387 BLB1 xc12_1_qb 9.5e-17
Cw388 BL2 xc12_2_q 9.5e-17
Cw389 BLB2 xc12_2_qb 9.5e-17
Cw390 BL3 xc12_3_q 9.5e-17
Cw391 BLB3 xc12_3_qb 9.5e-17
Cw392 BL4 xc12_4_q 9.5e-17
Cw393 BLB4 xc12_4_qb 9.5e-17
Cw394 BL5 xc12_5_q 9.5e-17
Cw395 BLB5 xc12_5_qb 9.5e-17
Cw396 BL6 xc12_6_q 9.5e-17
Cw397 BLB6 xc12_6_qb 9.5e-17
Cw398 BL7 xc12_7_q 9.5e-17
Cw399 BLB7 xc12_7_qb 9.5e-17
Cw400 BL8 xc12_8_q 9.5e-17
Cw401 BLB8 xc12_8_qb 9.5e-17
Cw402 BL9 xc12_9_q 9.5e-17
Cw403 BLB9 xc12_9_qb 9.5e-17
Cw404 BL10 xc12_10_q 9.5e-17
Cw405 BLB10 xc12_10_qb 9.5e-17
Cw406 BL11 xc12_11_q 9.5e-17
Cw407 BLB11 xc12_11_qb 9.5e-17
Cw408 BL12 xc12_12_q 9.5e-17
Cw409 BLB12 xc12_12_qb 9.5e-17
Cw410 BL13 xc12_13_q 9.5e-17
Cw411 BLB13 xc12_13_qb 9.5e-17
Cw412 BL14 xc12_14_q 9.5e-17
Cw413 BLB14 xc12_14_qb 9.5e-17
Cw414 BL15 xc12_15_q 9.5e-17
Cw415 BLB15 xc12_15_qb 9.5e-17
Cw416 BL0 xc13_0_q 9.5e-17
Cw417 BLB0 xc13_0_qb 9.5e-17
Cw418 BL1 xc13_1_q 9.5e-17
Cw419 BLB1 xc13_1_qb 9.5e-17
Cw420 BL2 xc13_2_q 9.5e-17
Cw421 BLB2 xc13_2_qb 9.5e-17
Cw422 BL3 xc13_3_q 9.5e-17
Cw423 BLB3 xc13_3_qb 9.5e-17
Cw424 BL4 xc13_4_q 9.5e-17
Cw425 BLB4 xc13_4_qb 9.5e-17
Cw426 BL5 xc13_5_q 9.5e-17
Cw427 BLB5 xc13_5_qb 9.5e-17
Cw428 BL6 xc13_6_q 9.5e-17
Cw429 BLB6 xc13_6_qb 9.5e-17
Cw430 BL7 xc13_7_q 9.5e-17
Cw431 BLB7 xc13_7_qb 9.5e-17
Cw432 BL8 xc13_8_q 9.5e-17
Cw433 BLB8 xc13_8_qb 9.5e-17
Cw434 BL9 xc13_9_q 9.5e-17
Cw435 BLB9 xc13_9_qb 9.5e-17
Cw436 BL10 xc13_10_q 9.5e-17
Cw437 BLB10 xc13_10_qb 9.5e-17
Cw438 BL11 xc13_11_q 9.5e-17
Cw439 BLB11 xc13_11_qb 9.5e-17
Cw440 BL12 xc13_12_q 9.5e-17
Cw441 BLB12 xc13_12_qb 9.5e-17
Cw442 BL13 xc13_13_q 9.5e-17
Cw443 BLB13 xc13_13_qb 9.5e-17
Cw444 BL14 xc13_14_q 9.5e-17
Cw445 BLB14 xc13_14_qb 9.5e-17
Cw446 BL15 xc13_15_q 9.5e-17
Cw447 BLB15 xc13_15_qb 9.5e-17
Cw448 BL0 xc14_0_q 9.5e-17
Cw449 BLB0 xc14_0_qb 9.5e-17
Cw450 BL1 xc14_1_q 9.5e-17
Cw451 BLB1 xc14_1_qb 9.5e-17
Cw452 BL2 xc14_2_q 9.5e-17
Cw453 BLB2 xc14_2_qb 9.5e-17
Cw454 BL3 xc14_3_q 9.5e-17
Cw455 BLB3 xc14_3_qb 9.5e-17
Cw456 BL4 xc14_4_q 9.5e-17
Cw457 BLB4 xc14_4_qb 9.5e-17
Cw458 BL5 xc14_5_q 9.5e-17
Cw459 BLB5 xc14_5_qb 9.5e-17
Cw460 BL6 xc14_6_q 9.5e-17
Cw461 BLB6 xc14_6_qb 9.5e-17
Cw462 BL7 xc14_7_q 9.5e-17
Cw463 BLB7 xc14_7_qb 9.5e-17
Cw464 BL8 xc14_8_q 9.5e-17
Cw465 BLB8 xc14_8_qb 9.5e-17
Cw466 BL9 xc14_9_q 9.5e-17
Cw467 BLB9 xc14_9_qb 9.5e-17
Cw468 BL10 xc14_10_q 9.5e-17
Cw469 BLB10 xc14_10_qb 9.5e-17
Cw470 BL11 xc14_11_q 9.5e-17
Cw471 BLB11 xc14_11_qb 9.5e-17
Cw472 BL12 xc14_12_q 9.5e-17
Cw473 BLB12 xc14_12_qb 9.5e-17
Cw474 BL13 xc14_13_q 9.5e-17
Cw475 BLB13 xc14_13_qb 9.5e-17
Cw476 BL14 xc14_14_q 9.5e-17
Cw477 BLB14 xc14_14_qb 9.5e-17
Cw478 BL15 xc14_15_q 9.5e-17
Cw479 BLB15 xc14_15_qb 9.5e-17
Cw480 BL0 xc15_0_q 9.5e-17
Cw481 BLB0 xc15_0_qb 9.5e-17
Cw482 BL1 xc15_1_q 9.5e-17
Cw483 BLB1 xc15_1_qb 9.5e-17
Cw484 BL2 xc15_2_q 9.5e-17
Cw485 BLB2 xc15_2_qb 9.5e-17
Cw486 BL3 xc15_3_q 9.5e-17
Cw487 BLB3 xc15_3_qb 9.5e-17
Cw488 BL4 xc15_4_q 9.5e-17
Cw489 BLB4 xc15_4_qb 9.5e-17
Cw490 BL5 xc15_5_q 9.5e-17
Cw491 BLB5 xc15_5_qb 9.5e-17
Cw492 BL6 xc15_6_q 9.5e-17
Cw493 BLB6 xc15_6_qb 9.5e-17
Cw494 BL7 xc15_7_q 9.5e-17
Cw495 BLB7 xc15_7_qb 9.5e-17
Cw496 BL8 xc15_8_q 9.5e-17
Cw497 BLB8 xc15_8_qb 9.5e-17
Cw498 BL9 xc15_9_q 9.5e-17
Cw499 BLB9 xc15_9_qb 9.5e-17
Cw500 BL10 xc15_10_q 9.5e-17
Cw501 BLB10 xc15_10_qb 9.5e-17
Cw502 BL11 xc15_11_q 9.5e-17
Cw503 BLB11 xc15_11_qb 9.5e-17
Cw504 BL12 xc15_12_q 9.5e-17
Cw505 BLB12 xc15_12_qb 9.5e-17
Cw506 BL13 xc15_13_q 9.5e-17
Cw507 BLB13 xc15_13_qb 9.5e-17
Cw508 BL14 xc15_14_q 9.5e-17
Cw509 BLB14 xc15_14_qb 9.5e-17
Cw510 BL15 xc15_15_q 9.5e-17
Cw511 BLB15 xc15_15_qb 9.5e-17
Cw900 xc0_0_q VSS 90a
Cw901 VSS xc0_0_qb 1e-17
Cw902 xc3_15_qb WL3 0.05f
Cw903 xc5_5_q xc5_6_qb 2e-17
Cw904 xc9_2_q VDDA 1e-15
.ends
