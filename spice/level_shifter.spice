* level shifter from the ring supply to vdd, cascode voltage switch with input-gated pull-ups

.subckt level_shifter in inb out start vring vdd vss fingers=1 drive=1

* junction area and perimeter of a device of total width w in n fingers, as the PDK computes them
.func jarea(w, n) {w/n*(0.34u+(n-1)/2*0.38u)}
.func jperim(w, n) {2*(w/n*((n-1)/2+1)+0.34u+(n-1)/2*0.38u)}

.param fin = {fingers}
.param fpair = {2*fingers}
.param fout = {fingers*drive}
.param win = {2.0u*fingers}
.param wcas = {3.0u*fingers}
.param wfoot = {4.0u*fingers}
.param wgate = {1.0u*fingers}
.param wcross = {0.6u*fingers}
.param wclear = {0.15u*fingers}
.param wbufn = {0.3u*fingers*drive}
.param wbufp = {0.3u*fingers*drive}
.param woutn = {1.0u*fingers*drive}
.param woutp = {1.5u*fingers*drive}

* input pair
* 2 um: the pull-down is gated at only 0.75 to 0.85 V, and its speed against a unit delay sets the balance
* of the two transitions at ss -40 C
xin qb_low in foot vss sg13_lv_nmos w={win} l=0.13u ng={fin} ad={jarea(win,fin)} as={jarea(win,fin)} pd={jperim(win,fin)} ps={jperim(win,fin)}
xinb q_low inb foot vss sg13_lv_nmos w={win} l=0.13u ng={fin} ad={jarea(win,fin)} as={jarea(win,fin)} pd={jperim(win,fin)} ps={jperim(win,fin)}

* cascodes
* wider than the input so they take little of its gate drive, and two fingers share the drain on q and qb
xcas qb vring qb_low vss sg13_lv_nmos w={wcas} l=0.13u ng={fpair} ad={jarea(wcas,fpair)} as={jarea(wcas,fpair)} pd={jperim(wcas,fpair)} ps={jperim(wcas,fpair)}
xcasb q vring q_low vss sg13_lv_nmos w={wcas} l=0.13u ng={fpair} ad={jarea(wcas,fpair)} as={jarea(wcas,fpair)} pd={jperim(wcas,fpair)} ps={jperim(wcas,fpair)}

* footer
* gate at vdd, so 4 um keeps its drop small under either side
xfoot foot start vss vss sg13_lv_nmos w={wfoot} l=0.13u ng={fin} ad={jarea(wfoot,fin)} as={jarea(wfoot,fin)} pd={jperim(wfoot,fin)} ps={jperim(wfoot,fin)}

* input-gated pull-ups
* With its input high the gate is only vdd - vring below the source, so the pull-down meets a weak fight.
* The longer channel weakens that fight at the low end of the input range, and 1 um keeps the release quick.
xgate qb_top in vdd vdd sg13_lv_pmos w={wgate} l=0.26u ng={fin} ad={jarea(wgate,fin)} as={jarea(wgate,fin)} pd={jperim(wgate,fin)} ps={jperim(wgate,fin)}
xgateb q_top inb vdd vdd sg13_lv_pmos w={wgate} l=0.26u ng={fin} ad={jarea(wgate,fin)} as={jarea(wgate,fin)} pd={jperim(wgate,fin)} ps={jperim(wgate,fin)}

* cross-coupled pair
* 0.6 um: wide enough for the release, small enough to keep q and qb light for the pull-down
xcross qb q qb_top vdd sg13_lv_pmos w={wcross} l=0.13u ng={fin} ad={jarea(wcross,fin)} as={jarea(wcross,fin)} pd={jperim(wcross,fin)} ps={jperim(wcross,fin)}
xcrossb q qb q_top vdd sg13_lv_pmos w={wcross} l=0.13u ng={fin} ad={jarea(wcross,fin)} as={jarea(wcross,fin)} pd={jperim(wcross,fin)} ps={jperim(wcross,fin)}

* clear while stopped
* both sides are pulled high while start is low, so the output restarts high from one level
xclear qb start vdd vdd sg13_lv_pmos w={wclear} l=0.13u ng={fin} ad={jarea(wclear,fin)} as={jarea(wclear,fin)} pd={jperim(wclear,fin)} ps={jperim(wclear,fin)}
xclearb q start vdd vdd sg13_lv_pmos w={wclear} l=0.13u ng={fin} ad={jarea(wclear,fin)} as={jarea(wclear,fin)} pd={jperim(wclear,fin)} ps={jperim(wclear,fin)}

* output buffer on q
* The first inverter is small to keep q light. Its 1:1 ratio sets the balance between the two transitions.
xbufn outb q vss vss sg13_lv_nmos w={wbufn} l=0.13u ng={fout} ad={jarea(wbufn,fout)} as={jarea(wbufn,fout)} pd={jperim(wbufn,fout)} ps={jperim(wbufn,fout)}
xbufp outb q vdd vdd sg13_lv_pmos w={wbufp} l=0.13u ng={fout} ad={jarea(wbufp,fout)} as={jarea(wbufp,fout)} pd={jperim(wbufp,fout)} ps={jperim(wbufp,fout)}
* 1 um / 1.5 um drive a bank's t net of about 15 fF
xoutn out outb vss vss sg13_lv_nmos w={woutn} l=0.13u ng={fout} ad={jarea(woutn,fout)} as={jarea(woutn,fout)} pd={jperim(woutn,fout)} ps={jperim(woutn,fout)}
xoutp out outb vdd vdd sg13_lv_pmos w={woutp} l=0.13u ng={fout} ad={jarea(woutp,fout)} as={jarea(woutp,fout)} pd={jperim(woutp,fout)} ps={jperim(woutp,fout)}

* wire load estimates
cwire_q q vss 0.5f
cwire_qb qb vss 0.5f
cwire_out out vss {1f*fingers*drive}

.ends level_shifter
