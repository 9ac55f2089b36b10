* Comparator preamplifier

.subckt cmp_preamp inp inn outp outn vdda vddl vnb vnt vpb vss
* Nothing here draws from vddl since the loads moved to vdda. The port stays for the level above.

* follower sources
xsrcp bp vpb vdda vdda sg13_lv_pmos w=64u l=3.2u ng=4 as=10.88e-12 ad=9.6e-12 ps=78.08e-6 pd=65.92e-6 ; 100 uA, 205 um2
xsrcn bn vpb vdda vdda sg13_lv_pmos w=64u l=3.2u ng=4 as=10.88e-12 ad=9.6e-12 ps=78.08e-6 pd=65.92e-6 ; 100 uA, 205 um2

* followers
* The lift is one VSG at 100 uA, no more than the tail needs (bases 0.95 V and tail 0.23 V at ss_cold).
* Each follower sits in its own n-well tied to its source, and its drain returns to vss through a diode.
xfolp dp inp bp bp sg13_lv_pmos w=560u l=0.7u ng=56 as=95.2e-12 ad=84e-12 ps=683.2e-6 pd=576.8e-6 ; 392 um2 for matching
xfoln dn inn bn bn sg13_lv_pmos w=560u l=0.7u ng=56 as=95.2e-12 ad=84e-12 ps=683.2e-6 pd=576.8e-6 ; 392 um2 for matching
xsinkp dp dp vss vss sg13_lv_nmos w=50u l=2u ng=4 as=8.5e-12 ad=7.5e-12 ps=62.6e-6 pd=56.6e-6 ; 100 um2, about 0.35 V at 100 uA
xsinkn dn dn vss vss sg13_lv_nmos w=50u l=2u ng=4 as=8.5e-12 ad=7.5e-12 ps=62.6e-6 pd=56.6e-6 ; 100 um2, about 0.35 V at 100 uA

* input pair, inp side
* Each unit is its own instance, so that each draws its own area mismatch.
xqp1 cn bp tail vss npn13G2 Nx=1
xqp2 cn bp tail vss npn13G2 Nx=1
xqp3 cn bp tail vss npn13G2 Nx=1
xqp4 cn bp tail vss npn13G2 Nx=1
xqp5 cn bp tail vss npn13G2 Nx=1
xqp6 cn bp tail vss npn13G2 Nx=1
xqp7 cn bp tail vss npn13G2 Nx=1
xqp8 cn bp tail vss npn13G2 Nx=1
xqp9 cn bp tail vss npn13G2 Nx=1
xqp10 cn bp tail vss npn13G2 Nx=1
xqp11 cn bp tail vss npn13G2 Nx=1
xqp12 cn bp tail vss npn13G2 Nx=1
xqp13 cn bp tail vss npn13G2 Nx=1
xqp14 cn bp tail vss npn13G2 Nx=1
xqp15 cn bp tail vss npn13G2 Nx=1
xqp16 cn bp tail vss npn13G2 Nx=1
xqp17 cn bp tail vss npn13G2 Nx=1
xqp18 cn bp tail vss npn13G2 Nx=1
xqp19 cn bp tail vss npn13G2 Nx=1
xqp20 cn bp tail vss npn13G2 Nx=1
xqp21 cn bp tail vss npn13G2 Nx=1
xqp22 cn bp tail vss npn13G2 Nx=1
xqp23 cn bp tail vss npn13G2 Nx=1
xqp24 cn bp tail vss npn13G2 Nx=1
xqp25 cn bp tail vss npn13G2 Nx=1
xqp26 cn bp tail vss npn13G2 Nx=1
xqp27 cn bp tail vss npn13G2 Nx=1
xqp28 cn bp tail vss npn13G2 Nx=1
xqp29 cn bp tail vss npn13G2 Nx=1
xqp30 cn bp tail vss npn13G2 Nx=1
xqp31 cn bp tail vss npn13G2 Nx=1
xqp32 cn bp tail vss npn13G2 Nx=1
xqp33 cn bp tail vss npn13G2 Nx=1
xqp34 cn bp tail vss npn13G2 Nx=1
xqp35 cn bp tail vss npn13G2 Nx=1
xqp36 cn bp tail vss npn13G2 Nx=1
xqp37 cn bp tail vss npn13G2 Nx=1
xqp38 cn bp tail vss npn13G2 Nx=1
xqp39 cn bp tail vss npn13G2 Nx=1
xqp40 cn bp tail vss npn13G2 Nx=1
xqp41 cn bp tail vss npn13G2 Nx=1
xqp42 cn bp tail vss npn13G2 Nx=1
xqp43 cn bp tail vss npn13G2 Nx=1
xqp44 cn bp tail vss npn13G2 Nx=1
xqp45 cn bp tail vss npn13G2 Nx=1
xqp46 cn bp tail vss npn13G2 Nx=1
xqp47 cn bp tail vss npn13G2 Nx=1
xqp48 cn bp tail vss npn13G2 Nx=1
xqp49 cn bp tail vss npn13G2 Nx=1
xqp50 cn bp tail vss npn13G2 Nx=1
xqp51 cn bp tail vss npn13G2 Nx=1
xqp52 cn bp tail vss npn13G2 Nx=1
xqp53 cn bp tail vss npn13G2 Nx=1
xqp54 cn bp tail vss npn13G2 Nx=1
xqp55 cn bp tail vss npn13G2 Nx=1
xqp56 cn bp tail vss npn13G2 Nx=1
xqp57 cn bp tail vss npn13G2 Nx=1
xqp58 cn bp tail vss npn13G2 Nx=1
xqp59 cn bp tail vss npn13G2 Nx=1
xqp60 cn bp tail vss npn13G2 Nx=1
xqp61 cn bp tail vss npn13G2 Nx=1
xqp62 cn bp tail vss npn13G2 Nx=1
xqp63 cn bp tail vss npn13G2 Nx=1
xqp64 cn bp tail vss npn13G2 Nx=1
xqp65 cn bp tail vss npn13G2 Nx=1
xqp66 cn bp tail vss npn13G2 Nx=1
xqp67 cn bp tail vss npn13G2 Nx=1
xqp68 cn bp tail vss npn13G2 Nx=1
xqp69 cn bp tail vss npn13G2 Nx=1
xqp70 cn bp tail vss npn13G2 Nx=1
xqp71 cn bp tail vss npn13G2 Nx=1
xqp72 cn bp tail vss npn13G2 Nx=1
xqp73 cn bp tail vss npn13G2 Nx=1
xqp74 cn bp tail vss npn13G2 Nx=1
xqp75 cn bp tail vss npn13G2 Nx=1
xqp76 cn bp tail vss npn13G2 Nx=1
xqp77 cn bp tail vss npn13G2 Nx=1
xqp78 cn bp tail vss npn13G2 Nx=1
xqp79 cn bp tail vss npn13G2 Nx=1
xqp80 cn bp tail vss npn13G2 Nx=1
xqp81 cn bp tail vss npn13G2 Nx=1
xqp82 cn bp tail vss npn13G2 Nx=1
xqp83 cn bp tail vss npn13G2 Nx=1
xqp84 cn bp tail vss npn13G2 Nx=1
xqp85 cn bp tail vss npn13G2 Nx=1
xqp86 cn bp tail vss npn13G2 Nx=1
xqp87 cn bp tail vss npn13G2 Nx=1
xqp88 cn bp tail vss npn13G2 Nx=1
xqp89 cn bp tail vss npn13G2 Nx=1
xqp90 cn bp tail vss npn13G2 Nx=1
xqp91 cn bp tail vss npn13G2 Nx=1
xqp92 cn bp tail vss npn13G2 Nx=1
xqp93 cn bp tail vss npn13G2 Nx=1
xqp94 cn bp tail vss npn13G2 Nx=1
xqp95 cn bp tail vss npn13G2 Nx=1
xqp96 cn bp tail vss npn13G2 Nx=1
xqp97 cn bp tail vss npn13G2 Nx=1
xqp98 cn bp tail vss npn13G2 Nx=1
xqp99 cn bp tail vss npn13G2 Nx=1
xqp100 cn bp tail vss npn13G2 Nx=1
xqp101 cn bp tail vss npn13G2 Nx=1
xqp102 cn bp tail vss npn13G2 Nx=1
xqp103 cn bp tail vss npn13G2 Nx=1
xqp104 cn bp tail vss npn13G2 Nx=1
xqp105 cn bp tail vss npn13G2 Nx=1
xqp106 cn bp tail vss npn13G2 Nx=1
xqp107 cn bp tail vss npn13G2 Nx=1
xqp108 cn bp tail vss npn13G2 Nx=1
xqp109 cn bp tail vss npn13G2 Nx=1
xqp110 cn bp tail vss npn13G2 Nx=1
xqp111 cn bp tail vss npn13G2 Nx=1
xqp112 cn bp tail vss npn13G2 Nx=1
xqp113 cn bp tail vss npn13G2 Nx=1
xqp114 cn bp tail vss npn13G2 Nx=1
xqp115 cn bp tail vss npn13G2 Nx=1
xqp116 cn bp tail vss npn13G2 Nx=1
xqp117 cn bp tail vss npn13G2 Nx=1
xqp118 cn bp tail vss npn13G2 Nx=1
xqp119 cn bp tail vss npn13G2 Nx=1
xqp120 cn bp tail vss npn13G2 Nx=1
xqp121 cn bp tail vss npn13G2 Nx=1
xqp122 cn bp tail vss npn13G2 Nx=1
xqp123 cn bp tail vss npn13G2 Nx=1
xqp124 cn bp tail vss npn13G2 Nx=1
xqp125 cn bp tail vss npn13G2 Nx=1
xqp126 cn bp tail vss npn13G2 Nx=1
xqp127 cn bp tail vss npn13G2 Nx=1
xqp128 cn bp tail vss npn13G2 Nx=1
xqp129 cn bp tail vss npn13G2 Nx=1
xqp130 cn bp tail vss npn13G2 Nx=1
xqp131 cn bp tail vss npn13G2 Nx=1
xqp132 cn bp tail vss npn13G2 Nx=1
xqp133 cn bp tail vss npn13G2 Nx=1
xqp134 cn bp tail vss npn13G2 Nx=1
xqp135 cn bp tail vss npn13G2 Nx=1
xqp136 cn bp tail vss npn13G2 Nx=1
xqp137 cn bp tail vss npn13G2 Nx=1
xqp138 cn bp tail vss npn13G2 Nx=1
xqp139 cn bp tail vss npn13G2 Nx=1
xqp140 cn bp tail vss npn13G2 Nx=1
xqp141 cn bp tail vss npn13G2 Nx=1
xqp142 cn bp tail vss npn13G2 Nx=1
xqp143 cn bp tail vss npn13G2 Nx=1
xqp144 cn bp tail vss npn13G2 Nx=1
xqp145 cn bp tail vss npn13G2 Nx=1
xqp146 cn bp tail vss npn13G2 Nx=1
xqp147 cn bp tail vss npn13G2 Nx=1
xqp148 cn bp tail vss npn13G2 Nx=1
xqp149 cn bp tail vss npn13G2 Nx=1
xqp150 cn bp tail vss npn13G2 Nx=1
xqp151 cn bp tail vss npn13G2 Nx=1
xqp152 cn bp tail vss npn13G2 Nx=1
xqp153 cn bp tail vss npn13G2 Nx=1
xqp154 cn bp tail vss npn13G2 Nx=1
xqp155 cn bp tail vss npn13G2 Nx=1
xqp156 cn bp tail vss npn13G2 Nx=1
xqp157 cn bp tail vss npn13G2 Nx=1
xqp158 cn bp tail vss npn13G2 Nx=1
xqp159 cn bp tail vss npn13G2 Nx=1
xqp160 cn bp tail vss npn13G2 Nx=1
xqp161 cn bp tail vss npn13G2 Nx=1
xqp162 cn bp tail vss npn13G2 Nx=1
xqp163 cn bp tail vss npn13G2 Nx=1
xqp164 cn bp tail vss npn13G2 Nx=1
xqp165 cn bp tail vss npn13G2 Nx=1
xqp166 cn bp tail vss npn13G2 Nx=1
xqp167 cn bp tail vss npn13G2 Nx=1
xqp168 cn bp tail vss npn13G2 Nx=1
xqp169 cn bp tail vss npn13G2 Nx=1
xqp170 cn bp tail vss npn13G2 Nx=1
xqp171 cn bp tail vss npn13G2 Nx=1
xqp172 cn bp tail vss npn13G2 Nx=1
xqp173 cn bp tail vss npn13G2 Nx=1
xqp174 cn bp tail vss npn13G2 Nx=1
xqp175 cn bp tail vss npn13G2 Nx=1
xqp176 cn bp tail vss npn13G2 Nx=1
xqp177 cn bp tail vss npn13G2 Nx=1
xqp178 cn bp tail vss npn13G2 Nx=1
xqp179 cn bp tail vss npn13G2 Nx=1
xqp180 cn bp tail vss npn13G2 Nx=1
xqp181 cn bp tail vss npn13G2 Nx=1
xqp182 cn bp tail vss npn13G2 Nx=1
xqp183 cn bp tail vss npn13G2 Nx=1
xqp184 cn bp tail vss npn13G2 Nx=1
xqp185 cn bp tail vss npn13G2 Nx=1
xqp186 cn bp tail vss npn13G2 Nx=1
xqp187 cn bp tail vss npn13G2 Nx=1
xqp188 cn bp tail vss npn13G2 Nx=1
xqp189 cn bp tail vss npn13G2 Nx=1
xqp190 cn bp tail vss npn13G2 Nx=1
xqp191 cn bp tail vss npn13G2 Nx=1
xqp192 cn bp tail vss npn13G2 Nx=1

* input pair, inn side
xqn1 cp bn tail vss npn13G2 Nx=1
xqn2 cp bn tail vss npn13G2 Nx=1
xqn3 cp bn tail vss npn13G2 Nx=1
xqn4 cp bn tail vss npn13G2 Nx=1
xqn5 cp bn tail vss npn13G2 Nx=1
xqn6 cp bn tail vss npn13G2 Nx=1
xqn7 cp bn tail vss npn13G2 Nx=1
xqn8 cp bn tail vss npn13G2 Nx=1
xqn9 cp bn tail vss npn13G2 Nx=1
xqn10 cp bn tail vss npn13G2 Nx=1
xqn11 cp bn tail vss npn13G2 Nx=1
xqn12 cp bn tail vss npn13G2 Nx=1
xqn13 cp bn tail vss npn13G2 Nx=1
xqn14 cp bn tail vss npn13G2 Nx=1
xqn15 cp bn tail vss npn13G2 Nx=1
xqn16 cp bn tail vss npn13G2 Nx=1
xqn17 cp bn tail vss npn13G2 Nx=1
xqn18 cp bn tail vss npn13G2 Nx=1
xqn19 cp bn tail vss npn13G2 Nx=1
xqn20 cp bn tail vss npn13G2 Nx=1
xqn21 cp bn tail vss npn13G2 Nx=1
xqn22 cp bn tail vss npn13G2 Nx=1
xqn23 cp bn tail vss npn13G2 Nx=1
xqn24 cp bn tail vss npn13G2 Nx=1
xqn25 cp bn tail vss npn13G2 Nx=1
xqn26 cp bn tail vss npn13G2 Nx=1
xqn27 cp bn tail vss npn13G2 Nx=1
xqn28 cp bn tail vss npn13G2 Nx=1
xqn29 cp bn tail vss npn13G2 Nx=1
xqn30 cp bn tail vss npn13G2 Nx=1
xqn31 cp bn tail vss npn13G2 Nx=1
xqn32 cp bn tail vss npn13G2 Nx=1
xqn33 cp bn tail vss npn13G2 Nx=1
xqn34 cp bn tail vss npn13G2 Nx=1
xqn35 cp bn tail vss npn13G2 Nx=1
xqn36 cp bn tail vss npn13G2 Nx=1
xqn37 cp bn tail vss npn13G2 Nx=1
xqn38 cp bn tail vss npn13G2 Nx=1
xqn39 cp bn tail vss npn13G2 Nx=1
xqn40 cp bn tail vss npn13G2 Nx=1
xqn41 cp bn tail vss npn13G2 Nx=1
xqn42 cp bn tail vss npn13G2 Nx=1
xqn43 cp bn tail vss npn13G2 Nx=1
xqn44 cp bn tail vss npn13G2 Nx=1
xqn45 cp bn tail vss npn13G2 Nx=1
xqn46 cp bn tail vss npn13G2 Nx=1
xqn47 cp bn tail vss npn13G2 Nx=1
xqn48 cp bn tail vss npn13G2 Nx=1
xqn49 cp bn tail vss npn13G2 Nx=1
xqn50 cp bn tail vss npn13G2 Nx=1
xqn51 cp bn tail vss npn13G2 Nx=1
xqn52 cp bn tail vss npn13G2 Nx=1
xqn53 cp bn tail vss npn13G2 Nx=1
xqn54 cp bn tail vss npn13G2 Nx=1
xqn55 cp bn tail vss npn13G2 Nx=1
xqn56 cp bn tail vss npn13G2 Nx=1
xqn57 cp bn tail vss npn13G2 Nx=1
xqn58 cp bn tail vss npn13G2 Nx=1
xqn59 cp bn tail vss npn13G2 Nx=1
xqn60 cp bn tail vss npn13G2 Nx=1
xqn61 cp bn tail vss npn13G2 Nx=1
xqn62 cp bn tail vss npn13G2 Nx=1
xqn63 cp bn tail vss npn13G2 Nx=1
xqn64 cp bn tail vss npn13G2 Nx=1
xqn65 cp bn tail vss npn13G2 Nx=1
xqn66 cp bn tail vss npn13G2 Nx=1
xqn67 cp bn tail vss npn13G2 Nx=1
xqn68 cp bn tail vss npn13G2 Nx=1
xqn69 cp bn tail vss npn13G2 Nx=1
xqn70 cp bn tail vss npn13G2 Nx=1
xqn71 cp bn tail vss npn13G2 Nx=1
xqn72 cp bn tail vss npn13G2 Nx=1
xqn73 cp bn tail vss npn13G2 Nx=1
xqn74 cp bn tail vss npn13G2 Nx=1
xqn75 cp bn tail vss npn13G2 Nx=1
xqn76 cp bn tail vss npn13G2 Nx=1
xqn77 cp bn tail vss npn13G2 Nx=1
xqn78 cp bn tail vss npn13G2 Nx=1
xqn79 cp bn tail vss npn13G2 Nx=1
xqn80 cp bn tail vss npn13G2 Nx=1
xqn81 cp bn tail vss npn13G2 Nx=1
xqn82 cp bn tail vss npn13G2 Nx=1
xqn83 cp bn tail vss npn13G2 Nx=1
xqn84 cp bn tail vss npn13G2 Nx=1
xqn85 cp bn tail vss npn13G2 Nx=1
xqn86 cp bn tail vss npn13G2 Nx=1
xqn87 cp bn tail vss npn13G2 Nx=1
xqn88 cp bn tail vss npn13G2 Nx=1
xqn89 cp bn tail vss npn13G2 Nx=1
xqn90 cp bn tail vss npn13G2 Nx=1
xqn91 cp bn tail vss npn13G2 Nx=1
xqn92 cp bn tail vss npn13G2 Nx=1
xqn93 cp bn tail vss npn13G2 Nx=1
xqn94 cp bn tail vss npn13G2 Nx=1
xqn95 cp bn tail vss npn13G2 Nx=1
xqn96 cp bn tail vss npn13G2 Nx=1
xqn97 cp bn tail vss npn13G2 Nx=1
xqn98 cp bn tail vss npn13G2 Nx=1
xqn99 cp bn tail vss npn13G2 Nx=1
xqn100 cp bn tail vss npn13G2 Nx=1
xqn101 cp bn tail vss npn13G2 Nx=1
xqn102 cp bn tail vss npn13G2 Nx=1
xqn103 cp bn tail vss npn13G2 Nx=1
xqn104 cp bn tail vss npn13G2 Nx=1
xqn105 cp bn tail vss npn13G2 Nx=1
xqn106 cp bn tail vss npn13G2 Nx=1
xqn107 cp bn tail vss npn13G2 Nx=1
xqn108 cp bn tail vss npn13G2 Nx=1
xqn109 cp bn tail vss npn13G2 Nx=1
xqn110 cp bn tail vss npn13G2 Nx=1
xqn111 cp bn tail vss npn13G2 Nx=1
xqn112 cp bn tail vss npn13G2 Nx=1
xqn113 cp bn tail vss npn13G2 Nx=1
xqn114 cp bn tail vss npn13G2 Nx=1
xqn115 cp bn tail vss npn13G2 Nx=1
xqn116 cp bn tail vss npn13G2 Nx=1
xqn117 cp bn tail vss npn13G2 Nx=1
xqn118 cp bn tail vss npn13G2 Nx=1
xqn119 cp bn tail vss npn13G2 Nx=1
xqn120 cp bn tail vss npn13G2 Nx=1
xqn121 cp bn tail vss npn13G2 Nx=1
xqn122 cp bn tail vss npn13G2 Nx=1
xqn123 cp bn tail vss npn13G2 Nx=1
xqn124 cp bn tail vss npn13G2 Nx=1
xqn125 cp bn tail vss npn13G2 Nx=1
xqn126 cp bn tail vss npn13G2 Nx=1
xqn127 cp bn tail vss npn13G2 Nx=1
xqn128 cp bn tail vss npn13G2 Nx=1
xqn129 cp bn tail vss npn13G2 Nx=1
xqn130 cp bn tail vss npn13G2 Nx=1
xqn131 cp bn tail vss npn13G2 Nx=1
xqn132 cp bn tail vss npn13G2 Nx=1
xqn133 cp bn tail vss npn13G2 Nx=1
xqn134 cp bn tail vss npn13G2 Nx=1
xqn135 cp bn tail vss npn13G2 Nx=1
xqn136 cp bn tail vss npn13G2 Nx=1
xqn137 cp bn tail vss npn13G2 Nx=1
xqn138 cp bn tail vss npn13G2 Nx=1
xqn139 cp bn tail vss npn13G2 Nx=1
xqn140 cp bn tail vss npn13G2 Nx=1
xqn141 cp bn tail vss npn13G2 Nx=1
xqn142 cp bn tail vss npn13G2 Nx=1
xqn143 cp bn tail vss npn13G2 Nx=1
xqn144 cp bn tail vss npn13G2 Nx=1
xqn145 cp bn tail vss npn13G2 Nx=1
xqn146 cp bn tail vss npn13G2 Nx=1
xqn147 cp bn tail vss npn13G2 Nx=1
xqn148 cp bn tail vss npn13G2 Nx=1
xqn149 cp bn tail vss npn13G2 Nx=1
xqn150 cp bn tail vss npn13G2 Nx=1
xqn151 cp bn tail vss npn13G2 Nx=1
xqn152 cp bn tail vss npn13G2 Nx=1
xqn153 cp bn tail vss npn13G2 Nx=1
xqn154 cp bn tail vss npn13G2 Nx=1
xqn155 cp bn tail vss npn13G2 Nx=1
xqn156 cp bn tail vss npn13G2 Nx=1
xqn157 cp bn tail vss npn13G2 Nx=1
xqn158 cp bn tail vss npn13G2 Nx=1
xqn159 cp bn tail vss npn13G2 Nx=1
xqn160 cp bn tail vss npn13G2 Nx=1
xqn161 cp bn tail vss npn13G2 Nx=1
xqn162 cp bn tail vss npn13G2 Nx=1
xqn163 cp bn tail vss npn13G2 Nx=1
xqn164 cp bn tail vss npn13G2 Nx=1
xqn165 cp bn tail vss npn13G2 Nx=1
xqn166 cp bn tail vss npn13G2 Nx=1
xqn167 cp bn tail vss npn13G2 Nx=1
xqn168 cp bn tail vss npn13G2 Nx=1
xqn169 cp bn tail vss npn13G2 Nx=1
xqn170 cp bn tail vss npn13G2 Nx=1
xqn171 cp bn tail vss npn13G2 Nx=1
xqn172 cp bn tail vss npn13G2 Nx=1
xqn173 cp bn tail vss npn13G2 Nx=1
xqn174 cp bn tail vss npn13G2 Nx=1
xqn175 cp bn tail vss npn13G2 Nx=1
xqn176 cp bn tail vss npn13G2 Nx=1
xqn177 cp bn tail vss npn13G2 Nx=1
xqn178 cp bn tail vss npn13G2 Nx=1
xqn179 cp bn tail vss npn13G2 Nx=1
xqn180 cp bn tail vss npn13G2 Nx=1
xqn181 cp bn tail vss npn13G2 Nx=1
xqn182 cp bn tail vss npn13G2 Nx=1
xqn183 cp bn tail vss npn13G2 Nx=1
xqn184 cp bn tail vss npn13G2 Nx=1
xqn185 cp bn tail vss npn13G2 Nx=1
xqn186 cp bn tail vss npn13G2 Nx=1
xqn187 cp bn tail vss npn13G2 Nx=1
xqn188 cp bn tail vss npn13G2 Nx=1
xqn189 cp bn tail vss npn13G2 Nx=1
xqn190 cp bn tail vss npn13G2 Nx=1
xqn191 cp bn tail vss npn13G2 Nx=1
xqn192 cp bn tail vss npn13G2 Nx=1

* tail and loads
* The loads sit on vdda, so the collectors stay above the bases at balance at every corner.
xtail tail vnt vss vss sg13_lv_nmos w=100u l=0.5u ng=20 as=15.8e-12 ad=15e-12 ps=124e-6 pd=118e-6 ; 340 uA at ss_hot, 300 uA at ss_cold
xloadp vdda cp vss rppd w=4e-6 l=30.3e-6 ; 2 kohm
xloadn vdda cn vss rppd w=4e-6 l=30.3e-6 ; 2 kohm

* level shift into the latch
* The shift is sized at the rppd's low corner, so that at ff_cold a fully steered pair leaves the idle latch input at 1.23 V.
* The sinks are long for matching, since any spread in their 25 uA reaches the latch as offset.
xshiftp cp outp vss rppd w=2e-6 l=107.5e-6 ; 14 kohm
xshiftn cn outn vss rppd w=2e-6 l=107.5e-6 ; 14 kohm
xshsinkp outp vnb vss vss sg13_lv_nmos w=17u l=12u ng=2 as=2.89e-12 ad=2.55e-12 ps=20.74e-6 pd=17.51e-6
xshsinkn outn vnb vss vss sg13_lv_nmos w=17u l=12u ng=2 as=2.89e-12 ad=2.55e-12 ps=20.74e-6 pd=17.51e-6

* hold the latch inputs
* Alone on the 14 kohm shift, the StrongARM's gates take a kick of about 0.2 V at each clock edge.
* A bypass across each shift resistor ties the gate to its collector at speed, and the collector
* capacitor absorbs the kick.
xbypassp outp cp cap_cmim w=41e-6 l=41e-6 ; 2.5 pF
xbypassn outn cn cap_cmim w=41e-6 l=41e-6 ; 2.5 pF
xcollp cp vss cap_cmim w=41e-6 l=41e-6 ; 2.5 pF
xcolln cn vss cap_cmim w=41e-6 l=41e-6 ; 2.5 pF

.ends cmp_preamp
