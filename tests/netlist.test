package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench lib netlist.tcl]

set photoreceptor {* header
.subckt photoreceptor vdd vss pd vpr vb_pr vb_cas
XMin ncas pd vss vss sg13_hv_nmos w=2u l=1u
XMcas vpr vb_cas ncas vss sg13_hv_nmos w=1u l=1u
XMload vpr vb_pr vdd vdd sg13_hv_pmos w=1u l=4u
XMfb vdd vpr pd vss sg13_hv_nmos w=1u
+ l=1u
XCc1 pd vpr cap_cmim w=2.6u l=2.6u
XCc2 vpr pd cap_cmim w=2.6u l=2.6u
XMpdn vss vb_cas vpr vdd sg13_hv_pmos w=0.3u l=4u
Cw1 vpr pd 1.2e-15
Cw2 vpr vss 2e-15
.ends photoreceptor
.subckt other a b
R1 a b 1k
.ends other}

test netlist-cards-joins {a continuation joins its card} -body {
    netlist::cards "X1 a b\n+ c d\nX2 e"
} -result {{X1 a b  c d} {X2 e}}

test netlist-cut-feedback {the feedback gate moves to vpr_fb, the gain stage keeps vpr} -body {
    set cut [netlist::cut_photoreceptor $photoreceptor photoreceptor_cut]
    list [lsearch -inline [split $cut \n] XMfb*] [lsearch -inline [split $cut \n] XMcas*] \
        [lsearch -inline [split $cut \n] XMpdn*]
} -result {{XMfb vdd vpr_fb pd vss sg13_hv_nmos w=1u l=1u} {XMcas vpr vb_cas ncas vss sg13_hv_nmos w=1u l=1u} {XMpdn vss vb_cas vpr vdd sg13_hv_pmos w=0.3u l=4u}}

test netlist-cut-cc-both-orders {Cc moves whichever terminal is vpr} -body {
    set cut [split [netlist::cut_photoreceptor $photoreceptor photoreceptor_cut] \n]
    list [lsearch -inline $cut XCc1*] [lsearch -inline $cut XCc2*]
} -result {{XCc1 pd vpr_fb cap_cmim w=2.6u l=2.6u} {XCc2 vpr_fb pd cap_cmim w=2.6u l=2.6u}}

test netlist-cut-ports {the cut cell is renamed and gains vpr_fb last, other cells are left out} -body {
    set cut [split [netlist::cut_photoreceptor $photoreceptor photoreceptor_cut] \n]
    list [lindex $cut 0] [lindex $cut end] [llength $cut]
} -result {{.subckt photoreceptor_cut vdd vss pd vpr vb_pr vb_cas vpr_fb} {.ends photoreceptor_cut} 11}

test netlist-cut-wiring {a wiring capacitor between pd and vpr moves, one to ground stays} -body {
    set cut [split [netlist::cut_photoreceptor $photoreceptor photoreceptor_cut] \n]
    list [lsearch -inline $cut Cw1*] [lsearch -inline $cut Cw2*]
} -result {{Cw1 vpr_fb pd 1.2e-15} {Cw2 vpr vss 2e-15}}

test netlist-cut-no-feedback {a photoreceptor without its feedback NMOS fails} -body {
    netlist::cut_photoreceptor [string map {"XMfb vdd vpr pd" "XMfb vdd vpr ncas"} $photoreceptor] cut
} -returnCodes error -result {no feedback NMOS from vpr to pd in the photoreceptor}

test netlist-cut-no-cc {a photoreceptor without Cc fails} -body {
    netlist::cut_photoreceptor [string map {"XCc1 pd vpr" "XCc1 pd vdd" "XCc2 vpr pd" "XCc2 vdd pd"} \
        $photoreceptor] cut
} -returnCodes error -result {no cap_cmim between pd and vpr in the photoreceptor}

test netlist-cut-missing {a netlist without the photoreceptor fails} -body {
    netlist::cut_photoreceptor ".subckt other a b\n.ends other" cut
} -returnCodes error -result {no photoreceptor in the netlist}

test netlist-cut-unterminated {a photoreceptor cut off before .ends fails} -body {
    netlist::cut_photoreceptor ".subckt photoreceptor vdd vss pd vpr\nXMfb vdd vpr pd vss sg13_hv_nmos" cut
} -returnCodes error -result {the photoreceptor has no .ends}

test netlist-param-set {the deck's own line takes the new value} -body {
    netlist::set_param "* title\n.param iph=20n\nIph pd 0 {iph}" iph 1e-9
} -result "* title\n.param iph=1e-9\nIph pd 0 {iph}"

test netlist-param-other-name {a parameter whose name starts the same is left alone} -body {
    netlist::set_param ".param iph_low=1n\n.param iph=20n" iph 2e-8
} -result ".param iph_low=1n\n.param iph=2e-8"

test netlist-param-missing {a deck without the parameter fails} -body {
    netlist::set_param "* title\nIph pd 0 1n" iph 1e-9
} -returnCodes error -result {the deck has 0 .param lines for iph, not one}

test netlist-param-twice {a parameter set twice fails} -body {
    netlist::set_param ".param iph=1n\n.param iph=2n" iph 1e-9
} -returnCodes error -result {the deck has 2 .param lines for iph, not one}

test netlist-param-shared-line {a line that sets more than the parameter fails} -body {
    netlist::set_param ".param iph=1n tau=1m" iph 1e-9
} -returnCodes error -result {the .param line for iph sets more than iph}

cleanupTests
