* Binary capacitor array of one side, with its bank switches and their buffer chains

.subckt cdac VDD VREF VSS TOP D8 D7 D6 D5 D4 D3 D2 D1 D0

* bank drivers
* Bank 8 gets 16 fingers, which keeps its settling loop (own pull-down, the pull-ups of the
* other banks and VREF) near 400 ohm at ss. Banks 4 to 0 take one finger, as their loads are small.
xbuffer8 VDD VSS D8 drive8 buffer_chain size=8
xswitch8 VDD VREF VSS drive8 bottom8 dac_switch fingers=16
xbuffer7 VDD VSS D7 drive7 buffer_chain size=4
xswitch7 VDD VREF VSS drive7 bottom7 dac_switch fingers=8
xbuffer6 VDD VSS D6 drive6 buffer_chain size=2
xswitch6 VDD VREF VSS drive6 bottom6 dac_switch fingers=4
xbuffer5 VDD VSS D5 drive5 buffer_chain size=1
xswitch5 VDD VREF VSS drive5 bottom5 dac_switch fingers=2
xbuffer4 VDD VSS D4 drive4 buffer_chain size=1
xswitch4 VDD VREF VSS drive4 bottom4 dac_switch fingers=1
xbuffer3 VDD VSS D3 drive3 buffer_chain size=1
xswitch3 VDD VREF VSS drive3 bottom3 dac_switch fingers=1
xbuffer2 VDD VSS D2 drive2 buffer_chain size=1
xswitch2 VDD VREF VSS drive2 bottom2 dac_switch fingers=1
xbuffer1 VDD VSS D1 drive1 buffer_chain size=1
xswitch1 VDD VREF VSS drive1 bottom1 dac_switch fingers=1
xbuffer0 VDD VSS D0 drive0 buffer_chain size=1
xswitch0 VDD VREF VSS drive0 bottom0 dac_switch fingers=1

* estimated wiring
* The top-plate load covers the array edge and the routes to the sampler and the comparator.
* Each bottom plate takes about 0.2 fF of plate and strap per unit, plus 2 fF from its driver.
cwire_top TOP VSS 15f
cwire8 bottom8 VSS 53.2f
cwire7 bottom7 VSS 27.6f
cwire6 bottom6 VSS 14.8f
cwire5 bottom5 VSS 8.4f
cwire4 bottom4 VSS 5.2f
cwire3 bottom3 VSS 3.6f
cwire2 bottom2 VSS 2.8f
cwire1 bottom1 VSS 2.4f
cwire0 bottom0 VSS 2.2f

* dummy unit on VREF
xdummy TOP VREF sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 8, 256 units
xcap8_001 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_002 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_003 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_004 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_005 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_006 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_007 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_008 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_009 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_010 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_011 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_012 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_013 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_014 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_015 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_016 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_017 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_018 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_019 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_020 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_021 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_022 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_023 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_024 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_025 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_026 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_027 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_028 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_029 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_030 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_031 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_032 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_033 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_034 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_035 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_036 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_037 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_038 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_039 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_040 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_041 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_042 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_043 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_044 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_045 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_046 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_047 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_048 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_049 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_050 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_051 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_052 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_053 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_054 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_055 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_056 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_057 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_058 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_059 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_060 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_061 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_062 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_063 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_064 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_065 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_066 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_067 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_068 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_069 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_070 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_071 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_072 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_073 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_074 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_075 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_076 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_077 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_078 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_079 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_080 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_081 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_082 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_083 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_084 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_085 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_086 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_087 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_088 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_089 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_090 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_091 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_092 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_093 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_094 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_095 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_096 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_097 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_098 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_099 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_100 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_101 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_102 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_103 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_104 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_105 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_106 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_107 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_108 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_109 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_110 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_111 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_112 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_113 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_114 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_115 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_116 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_117 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_118 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_119 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_120 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_121 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_122 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_123 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_124 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_125 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_126 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_127 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_128 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_129 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_130 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_131 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_132 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_133 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_134 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_135 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_136 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_137 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_138 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_139 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_140 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_141 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_142 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_143 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_144 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_145 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_146 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_147 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_148 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_149 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_150 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_151 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_152 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_153 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_154 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_155 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_156 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_157 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_158 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_159 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_160 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_161 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_162 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_163 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_164 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_165 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_166 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_167 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_168 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_169 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_170 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_171 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_172 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_173 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_174 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_175 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_176 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_177 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_178 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_179 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_180 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_181 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_182 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_183 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_184 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_185 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_186 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_187 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_188 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_189 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_190 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_191 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_192 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_193 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_194 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_195 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_196 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_197 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_198 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_199 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_200 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_201 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_202 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_203 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_204 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_205 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_206 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_207 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_208 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_209 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_210 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_211 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_212 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_213 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_214 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_215 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_216 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_217 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_218 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_219 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_220 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_221 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_222 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_223 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_224 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_225 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_226 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_227 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_228 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_229 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_230 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_231 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_232 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_233 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_234 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_235 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_236 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_237 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_238 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_239 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_240 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_241 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_242 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_243 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_244 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_245 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_246 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_247 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_248 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_249 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_250 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_251 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_252 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_253 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_254 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_255 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap8_256 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 7, 128 units
xcap7_001 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_002 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_003 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_004 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_005 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_006 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_007 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_008 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_009 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_010 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_011 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_012 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_013 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_014 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_015 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_016 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_017 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_018 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_019 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_020 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_021 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_022 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_023 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_024 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_025 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_026 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_027 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_028 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_029 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_030 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_031 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_032 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_033 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_034 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_035 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_036 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_037 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_038 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_039 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_040 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_041 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_042 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_043 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_044 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_045 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_046 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_047 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_048 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_049 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_050 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_051 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_052 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_053 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_054 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_055 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_056 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_057 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_058 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_059 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_060 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_061 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_062 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_063 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_064 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_065 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_066 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_067 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_068 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_069 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_070 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_071 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_072 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_073 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_074 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_075 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_076 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_077 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_078 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_079 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_080 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_081 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_082 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_083 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_084 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_085 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_086 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_087 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_088 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_089 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_090 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_091 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_092 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_093 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_094 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_095 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_096 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_097 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_098 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_099 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_100 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_101 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_102 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_103 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_104 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_105 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_106 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_107 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_108 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_109 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_110 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_111 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_112 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_113 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_114 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_115 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_116 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_117 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_118 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_119 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_120 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_121 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_122 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_123 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_124 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_125 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_126 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_127 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap7_128 TOP bottom7 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 6, 64 units
xcap6_01 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_02 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_03 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_04 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_05 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_06 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_07 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_08 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_09 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_10 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_11 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_12 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_13 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_14 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_15 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_16 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_17 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_18 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_19 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_20 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_21 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_22 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_23 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_24 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_25 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_26 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_27 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_28 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_29 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_30 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_31 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_32 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_33 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_34 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_35 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_36 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_37 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_38 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_39 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_40 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_41 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_42 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_43 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_44 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_45 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_46 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_47 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_48 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_49 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_50 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_51 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_52 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_53 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_54 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_55 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_56 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_57 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_58 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_59 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_60 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_61 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_62 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_63 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap6_64 TOP bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 5, 32 units
xcap5_01 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_02 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_03 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_04 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_05 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_06 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_07 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_08 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_09 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_10 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_11 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_12 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_13 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_14 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_15 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_16 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_17 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_18 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_19 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_20 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_21 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_22 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_23 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_24 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_25 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_26 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_27 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_28 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_29 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_30 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_31 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap5_32 TOP bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 4, 16 units
xcap4_01 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_02 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_03 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_04 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_05 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_06 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_07 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_08 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_09 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_10 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_11 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_12 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_13 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_14 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_15 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap4_16 TOP bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 3, 8 units
xcap3_1 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_2 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_3 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_4 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_5 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_6 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_7 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap3_8 TOP bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 2, 4 units
xcap2_1 TOP bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap2_2 TOP bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap2_3 TOP bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap2_4 TOP bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 1, 2 units
xcap1_1 TOP bottom1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xcap1_2 TOP bottom1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* bank 0, 1 unit
xcap0_1 TOP bottom0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

.ends cdac
