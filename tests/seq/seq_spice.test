# tcltest for scripts/seq_spice.tcl: run with  tclsh tests/seq/seq_spice.test
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] ../../scripts/seq_spice.tcl]

set cells {
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
}
set verilog {
module kv_seq(clk, en, zc, bias_en, la_en, int_pre, sw_en, ls_on, ready);
  wire \t[0] ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(\t[0] ),
    .Y(_005_)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(_006_)
  );
  assign ready = _005_;
endmodule
}

test pins-1 {power pins in the kit's order, bits renamed, assign merged into the port} {
    set out [seqspice::convert $verilog $cells ""]
    lsearch -inline -all [split $out \n] X*
} {{X_1_ t_0 VSS VSS VDD VDD ready sky130_fd_sc_hd__inv_1} {X_2_ VSS VSS VDD VDD _006_ nc_1 sky130_fd_sc_hd__conb_1}}

test subckt-1 {subcircuit line in the netlist's port order} {
    set out [seqspice::convert $verilog $cells ""]
    lsearch -inline [split $out \n] .subckt*
} {.subckt kv_seq VDD VSS clk en zc bias_en la_en int_pre sw_en ls_on ready}

test include-1 {the kit's SPICE is included by its path, not copied} {
    set out [seqspice::convert $verilog $cells /pdk/cells.spice]
    lindex [split $out \n] 1
} {.include /pdk/cells.spice}

test wire-1 {a wire load on every net, 1.5 fF and 0.75 fF a pin; none on the rails or open pins} {
    set out [seqspice::convert $verilog $cells ""]
    lsearch -inline -all [split $out \n] Cw*
} {{Cw__006_ _006_ VSS 2.25f} {Cw_ready ready VSS 2.25f} {Cw_t_0 t_0 VSS 2.25f}}

test unknown-1 {a cell missing from the kit's SPICE is an error} -body {
    seqspice::convert {module kv_seq(x); sky130_fd_sc_hd__nope_1 _9_ ( .A(x) ); endmodule} $cells ""
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__nope_1*}

test noports-1 {a netlist with no kv_seq port list is an error} -body {
    seqspice::convert {sky130_fd_sc_hd__inv_1 _9_ ( .A(x) );} $cells ""
} -returnCodes error -result {no module kv_seq with a port list}

test ports-1 {the ports follow the netlist's own port list} {
    set v [string map {"zc, bias_en" "zc, lost, bias_en"} $verilog]
    lsearch -inline [split [seqspice::convert $v $cells ""] \n] .subckt*
} {.subckt kv_seq VDD VSS clk en zc lost bias_en la_en int_pre sw_en ls_on ready}

cleanupTests
