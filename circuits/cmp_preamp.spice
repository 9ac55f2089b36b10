* Comparator preamplifier

.subckt cmp_preamp inp inn outp outn vdda vddl vnb vpb vss

* level shift
xsrcp sp vpb vdda vdda sg13_lv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6e-12 ps=48.8e-6 pd=41.2e-6 ; 2:1 with vpb, 200 uA, large for matching
xsrcn sn vpb vdda vdda sg13_lv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6e-12 ps=48.8e-6 pd=41.2e-6 ; 2:1 with vpb, 200 uA, large for matching
xfolp dp inp sp sp sg13_lv_pmos w=160u l=1.4u ng=16 as=27.2e-12 ad=24e-12 ps=193.6e-6 pd=176e-6 ; 224 um2 for matching, lift near 0.6 V
xfoln dn inn sn sn sg13_lv_pmos w=160u l=1.4u ng=16 as=27.2e-12 ad=24e-12 ps=193.6e-6 pd=176e-6 ; 224 um2 for matching, lift near 0.6 V
xsinkp dp dp vss vss sg13_lv_nmos w=70u l=1.5u ng=4 as=13.1e-12 ad=10.5e-12 ps=86.4e-6 pd=71.2e-6 ; 105 um2, about 0.35 V at 200 uA
xsinkn dn dn vss vss sg13_lv_nmos w=70u l=1.5u ng=4 as=13.1e-12 ad=10.5e-12 ps=86.4e-6 pd=71.2e-6 ; 105 um2, about 0.35 V at 200 uA

* input pair, inp side
xqp1 outn sp tail vss npn13G2 Nx=1 ; unit 1 of 96, separate mismatch draw
xqp2 outn sp tail vss npn13G2 Nx=1 ; unit 2 of 96, separate mismatch draw
xqp3 outn sp tail vss npn13G2 Nx=1 ; unit 3 of 96, separate mismatch draw
xqp4 outn sp tail vss npn13G2 Nx=1 ; unit 4 of 96, separate mismatch draw
xqp5 outn sp tail vss npn13G2 Nx=1 ; unit 5 of 96, separate mismatch draw
xqp6 outn sp tail vss npn13G2 Nx=1 ; unit 6 of 96, separate mismatch draw
xqp7 outn sp tail vss npn13G2 Nx=1 ; unit 7 of 96, separate mismatch draw
xqp8 outn sp tail vss npn13G2 Nx=1 ; unit 8 of 96, separate mismatch draw
xqp9 outn sp tail vss npn13G2 Nx=1 ; unit 9 of 96, separate mismatch draw
xqp10 outn sp tail vss npn13G2 Nx=1 ; unit 10 of 96, separate mismatch draw
xqp11 outn sp tail vss npn13G2 Nx=1 ; unit 11 of 96, separate mismatch draw
xqp12 outn sp tail vss npn13G2 Nx=1 ; unit 12 of 96, separate mismatch draw
xqp13 outn sp tail vss npn13G2 Nx=1 ; unit 13 of 96, separate mismatch draw
xqp14 outn sp tail vss npn13G2 Nx=1 ; unit 14 of 96, separate mismatch draw
xqp15 outn sp tail vss npn13G2 Nx=1 ; unit 15 of 96, separate mismatch draw
xqp16 outn sp tail vss npn13G2 Nx=1 ; unit 16 of 96, separate mismatch draw
xqp17 outn sp tail vss npn13G2 Nx=1 ; unit 17 of 96, separate mismatch draw
xqp18 outn sp tail vss npn13G2 Nx=1 ; unit 18 of 96, separate mismatch draw
xqp19 outn sp tail vss npn13G2 Nx=1 ; unit 19 of 96, separate mismatch draw
xqp20 outn sp tail vss npn13G2 Nx=1 ; unit 20 of 96, separate mismatch draw
xqp21 outn sp tail vss npn13G2 Nx=1 ; unit 21 of 96, separate mismatch draw
xqp22 outn sp tail vss npn13G2 Nx=1 ; unit 22 of 96, separate mismatch draw
xqp23 outn sp tail vss npn13G2 Nx=1 ; unit 23 of 96, separate mismatch draw
xqp24 outn sp tail vss npn13G2 Nx=1 ; unit 24 of 96, separate mismatch draw
xqp25 outn sp tail vss npn13G2 Nx=1 ; unit 25 of 96, separate mismatch draw
xqp26 outn sp tail vss npn13G2 Nx=1 ; unit 26 of 96, separate mismatch draw
xqp27 outn sp tail vss npn13G2 Nx=1 ; unit 27 of 96, separate mismatch draw
xqp28 outn sp tail vss npn13G2 Nx=1 ; unit 28 of 96, separate mismatch draw
xqp29 outn sp tail vss npn13G2 Nx=1 ; unit 29 of 96, separate mismatch draw
xqp30 outn sp tail vss npn13G2 Nx=1 ; unit 30 of 96, separate mismatch draw
xqp31 outn sp tail vss npn13G2 Nx=1 ; unit 31 of 96, separate mismatch draw
xqp32 outn sp tail vss npn13G2 Nx=1 ; unit 32 of 96, separate mismatch draw
xqp33 outn sp tail vss npn13G2 Nx=1 ; unit 33 of 96, separate mismatch draw
xqp34 outn sp tail vss npn13G2 Nx=1 ; unit 34 of 96, separate mismatch draw
xqp35 outn sp tail vss npn13G2 Nx=1 ; unit 35 of 96, separate mismatch draw
xqp36 outn sp tail vss npn13G2 Nx=1 ; unit 36 of 96, separate mismatch draw
xqp37 outn sp tail vss npn13G2 Nx=1 ; unit 37 of 96, separate mismatch draw
xqp38 outn sp tail vss npn13G2 Nx=1 ; unit 38 of 96, separate mismatch draw
xqp39 outn sp tail vss npn13G2 Nx=1 ; unit 39 of 96, separate mismatch draw
xqp40 outn sp tail vss npn13G2 Nx=1 ; unit 40 of 96, separate mismatch draw
xqp41 outn sp tail vss npn13G2 Nx=1 ; unit 41 of 96, separate mismatch draw
xqp42 outn sp tail vss npn13G2 Nx=1 ; unit 42 of 96, separate mismatch draw
xqp43 outn sp tail vss npn13G2 Nx=1 ; unit 43 of 96, separate mismatch draw
xqp44 outn sp tail vss npn13G2 Nx=1 ; unit 44 of 96, separate mismatch draw
xqp45 outn sp tail vss npn13G2 Nx=1 ; unit 45 of 96, separate mismatch draw
xqp46 outn sp tail vss npn13G2 Nx=1 ; unit 46 of 96, separate mismatch draw
xqp47 outn sp tail vss npn13G2 Nx=1 ; unit 47 of 96, separate mismatch draw
xqp48 outn sp tail vss npn13G2 Nx=1 ; unit 48 of 96, separate mismatch draw
xqp49 outn sp tail vss npn13G2 Nx=1 ; unit 49 of 96, separate mismatch draw
xqp50 outn sp tail vss npn13G2 Nx=1 ; unit 50 of 96, separate mismatch draw
xqp51 outn sp tail vss npn13G2 Nx=1 ; unit 51 of 96, separate mismatch draw
xqp52 outn sp tail vss npn13G2 Nx=1 ; unit 52 of 96, separate mismatch draw
xqp53 outn sp tail vss npn13G2 Nx=1 ; unit 53 of 96, separate mismatch draw
xqp54 outn sp tail vss npn13G2 Nx=1 ; unit 54 of 96, separate mismatch draw
xqp55 outn sp tail vss npn13G2 Nx=1 ; unit 55 of 96, separate mismatch draw
xqp56 outn sp tail vss npn13G2 Nx=1 ; unit 56 of 96, separate mismatch draw
xqp57 outn sp tail vss npn13G2 Nx=1 ; unit 57 of 96, separate mismatch draw
xqp58 outn sp tail vss npn13G2 Nx=1 ; unit 58 of 96, separate mismatch draw
xqp59 outn sp tail vss npn13G2 Nx=1 ; unit 59 of 96, separate mismatch draw
xqp60 outn sp tail vss npn13G2 Nx=1 ; unit 60 of 96, separate mismatch draw
xqp61 outn sp tail vss npn13G2 Nx=1 ; unit 61 of 96, separate mismatch draw
xqp62 outn sp tail vss npn13G2 Nx=1 ; unit 62 of 96, separate mismatch draw
xqp63 outn sp tail vss npn13G2 Nx=1 ; unit 63 of 96, separate mismatch draw
xqp64 outn sp tail vss npn13G2 Nx=1 ; unit 64 of 96, separate mismatch draw
xqp65 outn sp tail vss npn13G2 Nx=1 ; unit 65 of 96, separate mismatch draw
xqp66 outn sp tail vss npn13G2 Nx=1 ; unit 66 of 96, separate mismatch draw
xqp67 outn sp tail vss npn13G2 Nx=1 ; unit 67 of 96, separate mismatch draw
xqp68 outn sp tail vss npn13G2 Nx=1 ; unit 68 of 96, separate mismatch draw
xqp69 outn sp tail vss npn13G2 Nx=1 ; unit 69 of 96, separate mismatch draw
xqp70 outn sp tail vss npn13G2 Nx=1 ; unit 70 of 96, separate mismatch draw
xqp71 outn sp tail vss npn13G2 Nx=1 ; unit 71 of 96, separate mismatch draw
xqp72 outn sp tail vss npn13G2 Nx=1 ; unit 72 of 96, separate mismatch draw
xqp73 outn sp tail vss npn13G2 Nx=1 ; unit 73 of 96, separate mismatch draw
xqp74 outn sp tail vss npn13G2 Nx=1 ; unit 74 of 96, separate mismatch draw
xqp75 outn sp tail vss npn13G2 Nx=1 ; unit 75 of 96, separate mismatch draw
xqp76 outn sp tail vss npn13G2 Nx=1 ; unit 76 of 96, separate mismatch draw
xqp77 outn sp tail vss npn13G2 Nx=1 ; unit 77 of 96, separate mismatch draw
xqp78 outn sp tail vss npn13G2 Nx=1 ; unit 78 of 96, separate mismatch draw
xqp79 outn sp tail vss npn13G2 Nx=1 ; unit 79 of 96, separate mismatch draw
xqp80 outn sp tail vss npn13G2 Nx=1 ; unit 80 of 96, separate mismatch draw
xqp81 outn sp tail vss npn13G2 Nx=1 ; unit 81 of 96, separate mismatch draw
xqp82 outn sp tail vss npn13G2 Nx=1 ; unit 82 of 96, separate mismatch draw
xqp83 outn sp tail vss npn13G2 Nx=1 ; unit 83 of 96, separate mismatch draw
xqp84 outn sp tail vss npn13G2 Nx=1 ; unit 84 of 96, separate mismatch draw
xqp85 outn sp tail vss npn13G2 Nx=1 ; unit 85 of 96, separate mismatch draw
xqp86 outn sp tail vss npn13G2 Nx=1 ; unit 86 of 96, separate mismatch draw
xqp87 outn sp tail vss npn13G2 Nx=1 ; unit 87 of 96, separate mismatch draw
xqp88 outn sp tail vss npn13G2 Nx=1 ; unit 88 of 96, separate mismatch draw
xqp89 outn sp tail vss npn13G2 Nx=1 ; unit 89 of 96, separate mismatch draw
xqp90 outn sp tail vss npn13G2 Nx=1 ; unit 90 of 96, separate mismatch draw
xqp91 outn sp tail vss npn13G2 Nx=1 ; unit 91 of 96, separate mismatch draw
xqp92 outn sp tail vss npn13G2 Nx=1 ; unit 92 of 96, separate mismatch draw
xqp93 outn sp tail vss npn13G2 Nx=1 ; unit 93 of 96, separate mismatch draw
xqp94 outn sp tail vss npn13G2 Nx=1 ; unit 94 of 96, separate mismatch draw
xqp95 outn sp tail vss npn13G2 Nx=1 ; unit 95 of 96, separate mismatch draw
xqp96 outn sp tail vss npn13G2 Nx=1 ; unit 96 of 96, separate mismatch draw

* input pair, inn side
xqn1 outp sn tail vss npn13G2 Nx=1 ; unit 1 of 96, separate mismatch draw
xqn2 outp sn tail vss npn13G2 Nx=1 ; unit 2 of 96, separate mismatch draw
xqn3 outp sn tail vss npn13G2 Nx=1 ; unit 3 of 96, separate mismatch draw
xqn4 outp sn tail vss npn13G2 Nx=1 ; unit 4 of 96, separate mismatch draw
xqn5 outp sn tail vss npn13G2 Nx=1 ; unit 5 of 96, separate mismatch draw
xqn6 outp sn tail vss npn13G2 Nx=1 ; unit 6 of 96, separate mismatch draw
xqn7 outp sn tail vss npn13G2 Nx=1 ; unit 7 of 96, separate mismatch draw
xqn8 outp sn tail vss npn13G2 Nx=1 ; unit 8 of 96, separate mismatch draw
xqn9 outp sn tail vss npn13G2 Nx=1 ; unit 9 of 96, separate mismatch draw
xqn10 outp sn tail vss npn13G2 Nx=1 ; unit 10 of 96, separate mismatch draw
xqn11 outp sn tail vss npn13G2 Nx=1 ; unit 11 of 96, separate mismatch draw
xqn12 outp sn tail vss npn13G2 Nx=1 ; unit 12 of 96, separate mismatch draw
xqn13 outp sn tail vss npn13G2 Nx=1 ; unit 13 of 96, separate mismatch draw
xqn14 outp sn tail vss npn13G2 Nx=1 ; unit 14 of 96, separate mismatch draw
xqn15 outp sn tail vss npn13G2 Nx=1 ; unit 15 of 96, separate mismatch draw
xqn16 outp sn tail vss npn13G2 Nx=1 ; unit 16 of 96, separate mismatch draw
xqn17 outp sn tail vss npn13G2 Nx=1 ; unit 17 of 96, separate mismatch draw
xqn18 outp sn tail vss npn13G2 Nx=1 ; unit 18 of 96, separate mismatch draw
xqn19 outp sn tail vss npn13G2 Nx=1 ; unit 19 of 96, separate mismatch draw
xqn20 outp sn tail vss npn13G2 Nx=1 ; unit 20 of 96, separate mismatch draw
xqn21 outp sn tail vss npn13G2 Nx=1 ; unit 21 of 96, separate mismatch draw
xqn22 outp sn tail vss npn13G2 Nx=1 ; unit 22 of 96, separate mismatch draw
xqn23 outp sn tail vss npn13G2 Nx=1 ; unit 23 of 96, separate mismatch draw
xqn24 outp sn tail vss npn13G2 Nx=1 ; unit 24 of 96, separate mismatch draw
xqn25 outp sn tail vss npn13G2 Nx=1 ; unit 25 of 96, separate mismatch draw
xqn26 outp sn tail vss npn13G2 Nx=1 ; unit 26 of 96, separate mismatch draw
xqn27 outp sn tail vss npn13G2 Nx=1 ; unit 27 of 96, separate mismatch draw
xqn28 outp sn tail vss npn13G2 Nx=1 ; unit 28 of 96, separate mismatch draw
xqn29 outp sn tail vss npn13G2 Nx=1 ; unit 29 of 96, separate mismatch draw
xqn30 outp sn tail vss npn13G2 Nx=1 ; unit 30 of 96, separate mismatch draw
xqn31 outp sn tail vss npn13G2 Nx=1 ; unit 31 of 96, separate mismatch draw
xqn32 outp sn tail vss npn13G2 Nx=1 ; unit 32 of 96, separate mismatch draw
xqn33 outp sn tail vss npn13G2 Nx=1 ; unit 33 of 96, separate mismatch draw
xqn34 outp sn tail vss npn13G2 Nx=1 ; unit 34 of 96, separate mismatch draw
xqn35 outp sn tail vss npn13G2 Nx=1 ; unit 35 of 96, separate mismatch draw
xqn36 outp sn tail vss npn13G2 Nx=1 ; unit 36 of 96, separate mismatch draw
xqn37 outp sn tail vss npn13G2 Nx=1 ; unit 37 of 96, separate mismatch draw
xqn38 outp sn tail vss npn13G2 Nx=1 ; unit 38 of 96, separate mismatch draw
xqn39 outp sn tail vss npn13G2 Nx=1 ; unit 39 of 96, separate mismatch draw
xqn40 outp sn tail vss npn13G2 Nx=1 ; unit 40 of 96, separate mismatch draw
xqn41 outp sn tail vss npn13G2 Nx=1 ; unit 41 of 96, separate mismatch draw
xqn42 outp sn tail vss npn13G2 Nx=1 ; unit 42 of 96, separate mismatch draw
xqn43 outp sn tail vss npn13G2 Nx=1 ; unit 43 of 96, separate mismatch draw
xqn44 outp sn tail vss npn13G2 Nx=1 ; unit 44 of 96, separate mismatch draw
xqn45 outp sn tail vss npn13G2 Nx=1 ; unit 45 of 96, separate mismatch draw
xqn46 outp sn tail vss npn13G2 Nx=1 ; unit 46 of 96, separate mismatch draw
xqn47 outp sn tail vss npn13G2 Nx=1 ; unit 47 of 96, separate mismatch draw
xqn48 outp sn tail vss npn13G2 Nx=1 ; unit 48 of 96, separate mismatch draw
xqn49 outp sn tail vss npn13G2 Nx=1 ; unit 49 of 96, separate mismatch draw
xqn50 outp sn tail vss npn13G2 Nx=1 ; unit 50 of 96, separate mismatch draw
xqn51 outp sn tail vss npn13G2 Nx=1 ; unit 51 of 96, separate mismatch draw
xqn52 outp sn tail vss npn13G2 Nx=1 ; unit 52 of 96, separate mismatch draw
xqn53 outp sn tail vss npn13G2 Nx=1 ; unit 53 of 96, separate mismatch draw
xqn54 outp sn tail vss npn13G2 Nx=1 ; unit 54 of 96, separate mismatch draw
xqn55 outp sn tail vss npn13G2 Nx=1 ; unit 55 of 96, separate mismatch draw
xqn56 outp sn tail vss npn13G2 Nx=1 ; unit 56 of 96, separate mismatch draw
xqn57 outp sn tail vss npn13G2 Nx=1 ; unit 57 of 96, separate mismatch draw
xqn58 outp sn tail vss npn13G2 Nx=1 ; unit 58 of 96, separate mismatch draw
xqn59 outp sn tail vss npn13G2 Nx=1 ; unit 59 of 96, separate mismatch draw
xqn60 outp sn tail vss npn13G2 Nx=1 ; unit 60 of 96, separate mismatch draw
xqn61 outp sn tail vss npn13G2 Nx=1 ; unit 61 of 96, separate mismatch draw
xqn62 outp sn tail vss npn13G2 Nx=1 ; unit 62 of 96, separate mismatch draw
xqn63 outp sn tail vss npn13G2 Nx=1 ; unit 63 of 96, separate mismatch draw
xqn64 outp sn tail vss npn13G2 Nx=1 ; unit 64 of 96, separate mismatch draw
xqn65 outp sn tail vss npn13G2 Nx=1 ; unit 65 of 96, separate mismatch draw
xqn66 outp sn tail vss npn13G2 Nx=1 ; unit 66 of 96, separate mismatch draw
xqn67 outp sn tail vss npn13G2 Nx=1 ; unit 67 of 96, separate mismatch draw
xqn68 outp sn tail vss npn13G2 Nx=1 ; unit 68 of 96, separate mismatch draw
xqn69 outp sn tail vss npn13G2 Nx=1 ; unit 69 of 96, separate mismatch draw
xqn70 outp sn tail vss npn13G2 Nx=1 ; unit 70 of 96, separate mismatch draw
xqn71 outp sn tail vss npn13G2 Nx=1 ; unit 71 of 96, separate mismatch draw
xqn72 outp sn tail vss npn13G2 Nx=1 ; unit 72 of 96, separate mismatch draw
xqn73 outp sn tail vss npn13G2 Nx=1 ; unit 73 of 96, separate mismatch draw
xqn74 outp sn tail vss npn13G2 Nx=1 ; unit 74 of 96, separate mismatch draw
xqn75 outp sn tail vss npn13G2 Nx=1 ; unit 75 of 96, separate mismatch draw
xqn76 outp sn tail vss npn13G2 Nx=1 ; unit 76 of 96, separate mismatch draw
xqn77 outp sn tail vss npn13G2 Nx=1 ; unit 77 of 96, separate mismatch draw
xqn78 outp sn tail vss npn13G2 Nx=1 ; unit 78 of 96, separate mismatch draw
xqn79 outp sn tail vss npn13G2 Nx=1 ; unit 79 of 96, separate mismatch draw
xqn80 outp sn tail vss npn13G2 Nx=1 ; unit 80 of 96, separate mismatch draw
xqn81 outp sn tail vss npn13G2 Nx=1 ; unit 81 of 96, separate mismatch draw
xqn82 outp sn tail vss npn13G2 Nx=1 ; unit 82 of 96, separate mismatch draw
xqn83 outp sn tail vss npn13G2 Nx=1 ; unit 83 of 96, separate mismatch draw
xqn84 outp sn tail vss npn13G2 Nx=1 ; unit 84 of 96, separate mismatch draw
xqn85 outp sn tail vss npn13G2 Nx=1 ; unit 85 of 96, separate mismatch draw
xqn86 outp sn tail vss npn13G2 Nx=1 ; unit 86 of 96, separate mismatch draw
xqn87 outp sn tail vss npn13G2 Nx=1 ; unit 87 of 96, separate mismatch draw
xqn88 outp sn tail vss npn13G2 Nx=1 ; unit 88 of 96, separate mismatch draw
xqn89 outp sn tail vss npn13G2 Nx=1 ; unit 89 of 96, separate mismatch draw
xqn90 outp sn tail vss npn13G2 Nx=1 ; unit 90 of 96, separate mismatch draw
xqn91 outp sn tail vss npn13G2 Nx=1 ; unit 91 of 96, separate mismatch draw
xqn92 outp sn tail vss npn13G2 Nx=1 ; unit 92 of 96, separate mismatch draw
xqn93 outp sn tail vss npn13G2 Nx=1 ; unit 93 of 96, separate mismatch draw
xqn94 outp sn tail vss npn13G2 Nx=1 ; unit 94 of 96, separate mismatch draw
xqn95 outp sn tail vss npn13G2 Nx=1 ; unit 95 of 96, separate mismatch draw
xqn96 outp sn tail vss npn13G2 Nx=1 ; unit 96 of 96, separate mismatch draw

* tail and loads
xtail tail vnb vss vss sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3e-12 ps=24.4e-6 pd=20.6e-6 ; 2:1 with vnb, 200 uA
xloadp vddl outp vss rppd w=2e-6 l=27e-6 ; 3.5 kohm, 0.35 V drop sets gain above 10
xloadn vddl outn vss rppd w=2e-6 l=27e-6 ; 3.5 kohm, 0.35 V drop sets gain above 10

* wire loads across the pair
xwirep outp vss cparasitic c=20f ; collector bus along 96 units
xwiren outn vss cparasitic c=20f ; collector bus along 96 units
xwiresp sp vss cparasitic c=20f ; base bus along 96 units
xwiresn sn vss cparasitic c=20f ; base bus along 96 units

.ends cmp_preamp
