* level shifter from the ring supply to vdd, both output edges set by inb

.subckt level_shifter in inb out start vring vdd vss fingers=1 drive=1

* junction area and perimeter of a device of total width w in n fingers, as the PDK computes them
.func jarea(w, n) {w/n*(0.34u+(n-1)/2*0.38u)}
.func jperim(w, n) {2*(w/n*((n-1)/2+1)+0.34u+(n-1)/2*0.38u)}

.param fin = {fingers}
.param fout = {fingers*drive}
.param wlocaln = {0.3u*fingers}
.param wlocalp = {1.0u*fingers}
.param wfall = {0.36u*fingers}
.param wrise = {1.0u*fingers}
.param wenable = {1.2u*fingers}
.param wcas = {1.0u*fingers}
.param wfoot = {1.2u*fingers}
.param wup = {0.6u*fingers}
.param wupb = {1.0u*fingers}
.param wclear = {0.15u*fingers}
.param wsensen = {0.15u*fingers}
.param wsensep = {0.3u*fingers}
.param woutn = {0.7u*fingers*drive}
.param woutp = {0.6u*fingers*drive}
.param wtrim = {2.5u*fingers}

* inverter on vring
* inb_low rises when inb falls, so that edge too is made by a pull-down. Its 1 um PMOS starts the rising
* output and is sized against the 1 um gate that it drives. The NMOS only reopens the qb pull-up, so it
* stays small to keep inb light.
xinbp inb_low inb vring vring sg13_lv_pmos w={wlocalp} l=0.13u ng={fin} ad={jarea(wlocalp,fin)} as={jarea(wlocalp,fin)} pd={jperim(wlocalp,fin)} ps={jperim(wlocalp,fin)}
xinbn inb_low inb vss vss sg13_lv_nmos w={wlocaln} l=0.13u ng={fin} ad={jarea(wlocaln,fin)} as={jarea(wlocaln,fin)} pd={jperim(wlocaln,fin)} ps={jperim(wlocaln,fin)}

* pull-downs
* q falls when inb rises, and qb when inb falls while in is high. xfall at 0.36 um sets the falling output
* against the rising one, and was narrowed until the two matched at tt, slow and fast. The rising side is a
* stack of three, so xrise and xenable are wider.
xfall q_low inb foot vss sg13_lv_nmos w={wfall} l=0.13u ng={fin} ad={jarea(wfall,fin)} as={jarea(wfall,fin)} pd={jperim(wfall,fin)} ps={jperim(wfall,fin)}
xrise qb_low inb_low qb_enable vss sg13_lv_nmos w={wrise} l=0.13u ng={fin} ad={jarea(wrise,fin)} as={jarea(wrise,fin)} pd={jperim(wrise,fin)} ps={jperim(wrise,fin)}
xenable qb_enable in foot vss sg13_lv_nmos w={wenable} l=0.13u ng={fin} ad={jarea(wenable,fin)} as={jarea(wenable,fin)} pd={jperim(wenable,fin)} ps={jperim(wenable,fin)}

* cascodes
* Gate on vring, so the 1.2 V swing of q and qb stays off the taps. At least as wide as the device below,
* so they take little of its drive.
xcas q vring q_low vss sg13_lv_nmos w={wcas} l=0.13u ng={fin} ad={jarea(wcas,fin)} as={jarea(wcas,fin)} pd={jperim(wcas,fin)} ps={jperim(wcas,fin)}
xcasb qb vring qb_low vss sg13_lv_nmos w={wcas} l=0.13u ng={fin} ad={jarea(wcas,fin)} as={jarea(wcas,fin)} pd={jperim(wcas,fin)} ps={jperim(wcas,fin)}

* footer
* gate at vdd, shared by both sides
xfoot foot start vss vss sg13_lv_nmos w={wfoot} l=0.13u ng={fin} ad={jarea(wfoot,fin)} as={jarea(wfoot,fin)} pd={jperim(wfoot,fin)} ps={jperim(wfoot,fin)}

* pull-ups, cut by the output
* Each pull-up opens only after the other side has switched and shuts before its own side's pull-down
* turns on, so no pull-down fights a pull-up and vdd does not move the balance through a fight. qb rises in
* the falling output's path, hence 1 um. q must be up before sense falls and reopens the qb pull-up,
* which 0.6 um does with margin because sense waits for the loaded output.
xupb_top qb_top q vdd vdd sg13_lv_pmos w={wupb} l=0.13u ng={fin} ad={jarea(wupb,fin)} as={jarea(wupb,fin)} pd={jperim(wupb,fin)} ps={jperim(wupb,fin)}
xupb qb sense qb_top vdd sg13_lv_pmos w={wupb} l=0.13u ng={fin} ad={jarea(wupb,fin)} as={jarea(wupb,fin)} pd={jperim(wupb,fin)} ps={jperim(wupb,fin)}
xup_top q_top qb vdd vdd sg13_lv_pmos w={wup} l=0.13u ng={fin} ad={jarea(wup,fin)} as={jarea(wup,fin)} pd={jperim(wup,fin)} ps={jperim(wup,fin)}
xup q echo q_top vdd sg13_lv_pmos w={wup} l=0.13u ng={fin} ad={jarea(wup,fin)} as={jarea(wup,fin)} pd={jperim(wup,fin)} ps={jperim(wup,fin)}

* clear while stopped
* q is pulled high while start is low and holds qb low, so every output restarts high
xclear q start vdd vdd sg13_lv_pmos w={wclear} l=0.13u ng={fin} ad={jarea(wclear,fin)} as={jarea(wclear,fin)} pd={jperim(wclear,fin)} ps={jperim(wclear,fin)}
xhold qb q vss vss sg13_lv_nmos w={wclear} l=0.13u ng={fin} ad={jarea(wclear,fin)} as={jarea(wclear,fin)} pd={jperim(wclear,fin)} ps={jperim(wclear,fin)}

* output
* 0.7 um / 0.6 um drive a bank's t net of about 15 fF. The narrow PMOS gives the rising output as much
* delay on vdd as the falling output has in its two stages on vdd, so the balance moves little with vdd.
* sense and echo are minimum inverters that time the pull-ups.
xoutn out qb vss vss sg13_lv_nmos w={woutn} l=0.13u ng={fout} ad={jarea(woutn,fout)} as={jarea(woutn,fout)} pd={jperim(woutn,fout)} ps={jperim(woutn,fout)}
xoutp out qb vdd vdd sg13_lv_pmos w={woutp} l=0.13u ng={fout} ad={jarea(woutp,fout)} as={jarea(woutp,fout)} pd={jperim(woutp,fout)} ps={jperim(woutp,fout)}
xsensen sense out vss vss sg13_lv_nmos w={wsensen} l=0.13u ng={fin} ad={jarea(wsensen,fin)} as={jarea(wsensen,fin)} pd={jperim(wsensen,fin)} ps={jperim(wsensen,fin)}
xsensep sense out vdd vdd sg13_lv_pmos w={wsensep} l=0.13u ng={fin} ad={jarea(wsensep,fin)} as={jarea(wsensep,fin)} pd={jperim(wsensep,fin)} ps={jperim(wsensep,fin)}
xechon echo sense vss vss sg13_lv_nmos w={wsensen} l=0.13u ng={fin} ad={jarea(wsensen,fin)} as={jarea(wsensen,fin)} pd={jperim(wsensen,fin)} ps={jperim(wsensen,fin)}
xechop echo sense vdd vdd sg13_lv_pmos w={wsensep} l=0.13u ng={fin} ad={jarea(wsensep,fin)} as={jarea(wsensep,fin)} pd={jperim(wsensep,fin)} ps={jperim(wsensep,fin)}

* tap load trim
* Gate loads on both inputs, about 4 fF each at tt, independent of vdd. An edge-chain node drives two chain
* units and carries the drawn chain's long tracks, so with the light inputs above a tap would weigh less than
* a twelfth of a chain node needs for 1.25 unit delays. The trim gives the chain's quarter loads back their range.
xtrim_in vss in vss vss sg13_lv_nmos w={wtrim} l=0.13u ng={fin} ad={jarea(wtrim,fin)} as={jarea(wtrim,fin)} pd={jperim(wtrim,fin)} ps={jperim(wtrim,fin)}
xtrim_inb vss inb vss vss sg13_lv_nmos w={wtrim} l=0.13u ng={fin} ad={jarea(wtrim,fin)} as={jarea(wtrim,fin)} pd={jperim(wtrim,fin)} ps={jperim(wtrim,fin)}

* wire load estimates
cwire_inb_low inb_low vss 0.3f
cwire_q q vss 0.5f
cwire_qb qb vss 0.5f
cwire_sense sense vss 0.3f
cwire_echo echo vss 0.3f
cwire_out out vss {1f*fingers*drive}

.ends level_shifter
