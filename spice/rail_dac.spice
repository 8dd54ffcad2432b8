* rail_dac: 6-bit res_high_po string from VREF and an NMOS binary tree, tap = 0.150 V + code x 5 mV
.subckt rail_dac VREF D0 D1 D2 D3 D4 D5 D0B D1B D2B D3B D4B D5B VSET VSS

* string of 240 equal 20 kOhm units, 0.25 uA from 1.2 V
* every unit is the same L=19.1 segment so that the taps follow the unit ratio at every corner
XR0 VSS s1 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR1 s1 s2 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR2 s2 s3 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR3 s3 s4 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR4 s4 s5 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR5 s5 s6 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR6 s6 s7 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR7 s7 s8 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR8 s8 s9 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR9 s9 s10 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR10 s10 s11 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR11 s11 s12 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR12 s12 s13 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR13 s13 s14 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR14 s14 s15 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR15 s15 s16 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR16 s16 s17 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR17 s17 s18 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR18 s18 s19 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR19 s19 s20 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR20 s20 s21 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR21 s21 s22 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR22 s22 s23 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR23 s23 s24 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR24 s24 s25 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR25 s25 s26 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR26 s26 s27 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR27 s27 s28 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR28 s28 s29 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR29 s29 t0 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR30 t0 t1 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR31 t1 t2 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR32 t2 t3 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR33 t3 t4 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR34 t4 t5 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR35 t5 t6 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR36 t6 t7 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR37 t7 t8 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR38 t8 t9 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR39 t9 t10 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR40 t10 t11 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR41 t11 t12 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR42 t12 t13 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR43 t13 t14 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR44 t14 t15 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR45 t15 t16 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR46 t16 t17 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR47 t17 t18 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR48 t18 t19 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR49 t19 t20 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR50 t20 t21 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR51 t21 t22 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR52 t22 t23 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR53 t23 t24 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR54 t24 t25 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR55 t25 t26 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR56 t26 t27 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR57 t27 t28 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR58 t28 t29 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR59 t29 t30 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR60 t30 t31 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR61 t31 t32 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR62 t32 t33 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR63 t33 t34 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR64 t34 t35 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR65 t35 t36 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR66 t36 t37 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR67 t37 t38 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR68 t38 t39 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR69 t39 t40 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR70 t40 t41 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR71 t41 t42 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR72 t42 t43 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR73 t43 t44 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR74 t44 t45 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR75 t45 t46 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR76 t46 t47 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR77 t47 t48 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR78 t48 t49 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR79 t49 t50 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR80 t50 t51 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR81 t51 t52 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR82 t52 t53 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR83 t53 t54 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR84 t54 t55 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR85 t55 t56 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR86 t56 t57 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR87 t57 t58 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR88 t58 t59 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR89 t59 t60 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR90 t60 t61 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR91 t61 t62 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR92 t62 t63 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR93 t63 s94 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR94 s94 s95 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR95 s95 s96 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR96 s96 s97 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR97 s97 s98 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR98 s98 s99 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR99 s99 s100 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR100 s100 s101 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR101 s101 s102 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR102 s102 s103 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR103 s103 s104 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR104 s104 s105 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR105 s105 s106 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR106 s106 s107 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR107 s107 s108 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR108 s108 s109 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR109 s109 s110 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR110 s110 s111 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR111 s111 s112 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR112 s112 s113 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR113 s113 s114 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR114 s114 s115 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR115 s115 s116 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR116 s116 s117 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR117 s117 s118 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR118 s118 s119 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR119 s119 s120 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR120 s120 s121 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR121 s121 s122 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR122 s122 s123 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR123 s123 s124 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR124 s124 s125 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR125 s125 s126 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR126 s126 s127 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR127 s127 s128 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR128 s128 s129 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR129 s129 s130 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR130 s130 s131 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR131 s131 s132 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR132 s132 s133 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR133 s133 s134 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR134 s134 s135 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR135 s135 s136 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR136 s136 s137 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR137 s137 s138 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR138 s138 s139 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR139 s139 s140 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR140 s140 s141 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR141 s141 s142 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR142 s142 s143 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR143 s143 s144 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR144 s144 s145 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR145 s145 s146 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR146 s146 s147 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR147 s147 s148 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR148 s148 s149 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR149 s149 s150 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR150 s150 s151 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR151 s151 s152 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR152 s152 s153 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR153 s153 s154 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR154 s154 s155 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR155 s155 s156 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR156 s156 s157 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR157 s157 s158 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR158 s158 s159 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR159 s159 s160 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR160 s160 s161 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR161 s161 s162 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR162 s162 s163 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR163 s163 s164 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR164 s164 s165 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR165 s165 s166 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR166 s166 s167 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR167 s167 s168 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR168 s168 s169 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR169 s169 s170 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR170 s170 s171 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR171 s171 s172 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR172 s172 s173 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR173 s173 s174 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR174 s174 s175 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR175 s175 s176 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR176 s176 s177 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR177 s177 s178 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR178 s178 s179 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR179 s179 s180 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR180 s180 s181 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR181 s181 s182 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR182 s182 s183 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR183 s183 s184 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR184 s184 s185 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR185 s185 s186 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR186 s186 s187 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR187 s187 s188 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR188 s188 s189 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR189 s189 s190 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR190 s190 s191 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR191 s191 s192 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR192 s192 s193 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR193 s193 s194 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR194 s194 s195 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR195 s195 s196 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR196 s196 s197 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR197 s197 s198 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR198 s198 s199 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR199 s199 s200 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR200 s200 s201 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR201 s201 s202 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR202 s202 s203 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR203 s203 s204 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR204 s204 s205 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR205 s205 s206 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR206 s206 s207 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR207 s207 s208 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR208 s208 s209 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR209 s209 s210 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR210 s210 s211 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR211 s211 s212 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR212 s212 s213 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR213 s213 s214 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR214 s214 s215 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR215 s215 s216 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR216 s216 s217 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR217 s217 s218 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR218 s218 s219 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR219 s219 s220 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR220 s220 s221 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR221 s221 s222 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR222 s222 s223 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR223 s223 s224 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR224 s224 s225 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR225 s225 s226 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR226 s226 s227 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR227 s227 s228 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR228 s228 s229 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR229 s229 s230 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR230 s230 s231 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR231 s231 s232 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR232 s232 s233 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR233 s233 s234 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR234 s234 s235 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR235 s235 s236 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR236 s236 s237 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR237 s237 s238 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR238 s238 s239 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR239 s239 VREF VSS sky130_fd_pr__res_high_po_0p35 l=19.1

* tree, D0 selects between neighbouring taps
* minimum size: the tree carries no DC current and every tap is below 0.5 V, so the gates at VDD pass it
XS0_0l t0 D0B l1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_0h t1 D0 l1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_1l t2 D0B l1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_1h t3 D0 l1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_2l t4 D0B l1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_2h t5 D0 l1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_3l t6 D0B l1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_3h t7 D0 l1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_4l t8 D0B l1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_4h t9 D0 l1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_5l t10 D0B l1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_5h t11 D0 l1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_6l t12 D0B l1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_6h t13 D0 l1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_7l t14 D0B l1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_7h t15 D0 l1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_8l t16 D0B l1_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_8h t17 D0 l1_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_9l t18 D0B l1_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_9h t19 D0 l1_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_10l t20 D0B l1_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_10h t21 D0 l1_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_11l t22 D0B l1_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_11h t23 D0 l1_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_12l t24 D0B l1_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_12h t25 D0 l1_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_13l t26 D0B l1_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_13h t27 D0 l1_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_14l t28 D0B l1_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_14h t29 D0 l1_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_15l t30 D0B l1_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_15h t31 D0 l1_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_16l t32 D0B l1_16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_16h t33 D0 l1_16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_17l t34 D0B l1_17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_17h t35 D0 l1_17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_18l t36 D0B l1_18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_18h t37 D0 l1_18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_19l t38 D0B l1_19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_19h t39 D0 l1_19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_20l t40 D0B l1_20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_20h t41 D0 l1_20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_21l t42 D0B l1_21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_21h t43 D0 l1_21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_22l t44 D0B l1_22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_22h t45 D0 l1_22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_23l t46 D0B l1_23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_23h t47 D0 l1_23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_24l t48 D0B l1_24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_24h t49 D0 l1_24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_25l t50 D0B l1_25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_25h t51 D0 l1_25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_26l t52 D0B l1_26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_26h t53 D0 l1_26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_27l t54 D0B l1_27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_27h t55 D0 l1_27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_28l t56 D0B l1_28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_28h t57 D0 l1_28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_29l t58 D0B l1_29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_29h t59 D0 l1_29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_30l t60 D0B l1_30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_30h t61 D0 l1_30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_31l t62 D0B l1_31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0_31h t63 D0 l1_31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XS1_0l l1_0 D1B l2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_0h l1_1 D1 l2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_1l l1_2 D1B l2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_1h l1_3 D1 l2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_2l l1_4 D1B l2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_2h l1_5 D1 l2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_3l l1_6 D1B l2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_3h l1_7 D1 l2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_4l l1_8 D1B l2_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_4h l1_9 D1 l2_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_5l l1_10 D1B l2_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_5h l1_11 D1 l2_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_6l l1_12 D1B l2_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_6h l1_13 D1 l2_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_7l l1_14 D1B l2_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_7h l1_15 D1 l2_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_8l l1_16 D1B l2_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_8h l1_17 D1 l2_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_9l l1_18 D1B l2_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_9h l1_19 D1 l2_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_10l l1_20 D1B l2_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_10h l1_21 D1 l2_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_11l l1_22 D1B l2_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_11h l1_23 D1 l2_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_12l l1_24 D1B l2_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_12h l1_25 D1 l2_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_13l l1_26 D1B l2_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_13h l1_27 D1 l2_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_14l l1_28 D1B l2_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_14h l1_29 D1 l2_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_15l l1_30 D1B l2_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_15h l1_31 D1 l2_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XS2_0l l2_0 D2B l3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_0h l2_1 D2 l3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_1l l2_2 D2B l3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_1h l2_3 D2 l3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_2l l2_4 D2B l3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_2h l2_5 D2 l3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_3l l2_6 D2B l3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_3h l2_7 D2 l3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_4l l2_8 D2B l3_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_4h l2_9 D2 l3_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_5l l2_10 D2B l3_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_5h l2_11 D2 l3_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_6l l2_12 D2B l3_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_6h l2_13 D2 l3_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_7l l2_14 D2B l3_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_7h l2_15 D2 l3_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XS3_0l l3_0 D3B l4_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_0h l3_1 D3 l4_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_1l l3_2 D3B l4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_1h l3_3 D3 l4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_2l l3_4 D3B l4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_2h l3_5 D3 l4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_3l l3_6 D3B l4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_3h l3_7 D3 l4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XS4_0l l4_0 D4B l5_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_0h l4_1 D4 l5_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_1l l4_2 D4B l5_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_1h l4_3 D4 l5_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XS5_0l l5_0 D5B VSET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_0h l5_1 D5 VSET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
CW VSET VSS 20f
.ends rail_dac
