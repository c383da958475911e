# benches/flow_sta.tcl: one corner's timing of the routed control logic, for the bench flow (benches/flow.py).
#
# Run as `openroad -exit -no_init -threads 1 benches/flow_sta.tcl` with the inputs in the environment (OpenROAD
# passes no script arguments), one session per corner, so that only that corner's libraries are loaded: with
# several corners in one session a generated clock's latency mixes them.
#   FLOW_STA_LIBS     the corner's Liberty files (a Tcl list; .lib.gz is read as it is)
#   FLOW_STA_ODB      the routed database (6_final.odb), with FLOW_STA_SPEF its parasitics (6_final.spef), or
#   FLOW_STA_VERILOG  a gate netlist, with FLOW_STA_LEFS (technology LEF first) and FLOW_STA_TOP; FLOW_STA_SPEF
#                     is optional there (the tests time a hand-written netlist with no wires)
#   FLOW_STA_SDC      the constraints (the flow's 6_final.sdc), read in the libraries' units
#   FLOW_STA_CLOCK    the clock whose period is reported (clk_div)
# Prints one tagged line per figure, `flow_sta NAME VALUES...`, parsed strictly by benches/flow.py, and
# `flow_sta done 1` last. Times go out three ways: in ns, in the libraries' own unit (as the reports show them)
# and in seconds as OpenSTA holds them, so that the parser can catch a figure printed in the wrong unit. Any
# missing input or failed check is a Tcl error, which makes openroad exit non-zero.

proc need_env {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    error "flow_sta: $name is not set"
  }
  return $::env($name)
}

proc need_file {path what} {
  if {![file isfile $path]} {
    error "flow_sta: no $what: $path"
  }
  return $path
}

proc out {args} {
  puts "flow_sta [join $args { }]"
}

# ---- inputs: every file checked before any is read (a missing one fails at once, not after the libraries)
set libs [need_env FLOW_STA_LIBS]
if {[llength $libs] == 0} {
  error "flow_sta: FLOW_STA_LIBS lists no library"
}
foreach lib $libs {
  need_file $lib "Liberty file"
}
set odb_mode [expr {[info exists ::env(FLOW_STA_ODB)] && $::env(FLOW_STA_ODB) ne ""}]
if {$odb_mode} {
  need_file $::env(FLOW_STA_ODB) "database"
  need_file [need_env FLOW_STA_SPEF] "parasitics file"
} else {
  foreach lef [need_env FLOW_STA_LEFS] {
    need_file $lef "LEF file"
  }
  need_file [need_env FLOW_STA_VERILOG] "netlist"
  need_env FLOW_STA_TOP
  if {[info exists ::env(FLOW_STA_SPEF)] && $::env(FLOW_STA_SPEF) ne ""} {
    need_file $::env(FLOW_STA_SPEF) "parasitics file"
  }
}
need_file [need_env FLOW_STA_SDC] "SDC file"
need_env FLOW_STA_CLOCK

foreach lib $libs {
  read_liberty $lib
}

if {$odb_mode} {
  read_db [need_file $::env(FLOW_STA_ODB) "database"]
  # the routed block is timed with its extracted wires: a missing SPEF is an error, never a wireless timing
  read_spef [need_file [need_env FLOW_STA_SPEF] "parasitics file"]
  set have_spef 1
} else {
  set lefs [need_env FLOW_STA_LEFS]
  foreach lef $lefs {
    read_lef [need_file $lef "LEF file"]
  }
  read_verilog [need_file [need_env FLOW_STA_VERILOG] "netlist"]
  link_design [need_env FLOW_STA_TOP]
  set have_spef 0
  if {[info exists ::env(FLOW_STA_SPEF)] && $::env(FLOW_STA_SPEF) ne ""} {
    read_spef [need_file $::env(FLOW_STA_SPEF) "parasitics file"]
    set have_spef 1
  }
  if {!$have_spef} {
    puts "# flow_sta: a gate netlist with no parasitics: wires have no delay"
  }
}
read_sdc [need_file [need_env FLOW_STA_SDC] "SDC file"]

# ---- units: OpenSTA takes its command units from the first library read; the figures are converted by that
# unit, never by an assumed factor
set time_unit_s [sta::unit_scale time]
if {!($time_unit_s > 1e-16 && $time_unit_s < 1e-8)} {
  error "flow_sta: the libraries' time unit is $time_unit_s s"
}
out time_unit_s [format %.9e $time_unit_s]
proc ns {ui} {
  return [format %.6f [expr {$ui * $::time_unit_s / 1e-9}]]
}

# 1 where the driver NAME (an instance pin or an input port, as the annotation report names it) drives a net that
# has a load (an instance input or an output port)
proc driver_has_load {name} {
  if {[llength [get_ports -quiet $name]] == 1} {
    # OpenSTA gives no net of a port (get_nets -of_objects refuses a Port): the database's terminal has it
    set bterm [[ord::get_db_block] findBTerm $name]
    if {$bterm eq "NULL" || $bterm eq ""} {
      error "flow_sta: the annotation report names the port $name, which the database lacks"
    }
    set net [$bterm getNet]
    if {$net eq "NULL" || $net eq ""} {
      return 0
    }
    foreach iterm [$net getITerms] {
      if {[$iterm getIoType] eq "INPUT"} {
        return 1
      }
    }
    foreach bt [$net getBTerms] {
      if {[$bt getIoType] eq "OUTPUT"} {
        return 1
      }
    }
    return 0
  }
  set drv [get_pins -quiet $name]
  if {[llength $drv] != 1} {
    error "flow_sta: the annotation report names $name, which is not one pin"
  }
  # (a pin on no net comes back as the object NULL)
  set net [get_nets -quiet -of_objects $drv]
  if {[llength $net] == 0 || $net eq "NULL"} {
    return 0
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set load_ports [get_ports -quiet -of_objects $net -filter "direction == output"]
  return [expr {[llength $loads] + [llength $load_ports] > 0}]
}

# ---- parasitics: every driver that has a load must be annotated (a SPEF of another block, or one whose nets
# don't match, leaves drivers bare with only warnings). Drivers with no load (an adder's unused output, the tree's
# dummy loads) have no wire to annotate.
if {$have_spef} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set ann [sta::redirect_string_end]
  set bare {}
  foreach line [split $ann "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
      continue
    }
    if {[driver_has_load $name]} {
      lappend bare $name
    }
  }
  if {[llength $bare] > 0} {
    error "flow_sta: [llength $bare] loaded drivers have no parasitics (first: [lrange $bare 0 4])"
  }
  if {[regexp {Found ([0-9]+) partially unannotated drivers} $ann -> part] && $part > 0} {
    error "flow_sta: $part drivers are partially annotated"
  }
}

# ---- clocks: after the tree is built every clock with a source must be propagated (an ideal clock would time
# the routed block without its tree)
set clk_name [need_env FLOW_STA_CLOCK]
set clk [get_clocks -quiet $clk_name]
if {[llength $clk] != 1} {
  error "flow_sta: no clock $clk_name in the SDC"
}
foreach c [all_clocks] {
  if {[llength [get_property $c sources]] > 0 && ![get_property $c is_propagated]} {
    error "flow_sta: clock [get_name $c] is ideal: the SDC does not propagate it"
  }
}
set period_ui [get_property $clk period]
out period_ns [ns $period_ui] $period_ui [format %.9e [$clk period]]

# ---- slacks: the worst over every path group, with the SDC's derate
foreach {figure mm} {setup_slack_ns max hold_slack_ns min} {
  set ui [worst_slack -$mm]
  if {!([string is double -strict $ui] && abs($ui) < 1e20)} {
    error "flow_sta: no constrained $mm path (worst slack $ui)"
  }
  out $figure [ns $ui] $ui [format %.9e [sta::worst_slack_cmd $mm]]
}

# ---- derate, measured: the worst late (setup) path's data delay with the SDC's derate against the same path's
# with the derate unset, and the worst early (hold) path's likewise. The data delay is the endpoint's arrival
# less the startpoint's (the register's output or the input port): every arc on it is a cell or a wire, which a
# derate scales, while an input's external delay, which it does not scale, stays out.
proc data_delay {pe} {
  set pts [get_property $pe points]
  if {[llength $pts] < 2} {
    error "flow_sta: a path of [llength $pts] points"
  }
  return [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
}

proc path_pins {pe} {
  set names {}
  foreach pt [get_property $pe points] {
    lappend names "[get_full_name [get_property $pt pin]][$pt edge]"
  }
  return $names
}

# the options that select this path alone: through each of its pins on its own edge, to its endpoint's edge
proc path_args {pe} {
  set pts [get_property $pe points]
  set args {}
  foreach pt [lrange $pts 0 end-1] {
    lappend args [expr {[$pt edge] eq "^" ? "-rise_through" : "-fall_through"}] [get_property $pt pin]
  }
  set last [lindex $pts end]
  lappend args [expr {[$last edge] eq "^" ? "-rise_to" : "-fall_to"}] [get_property $last pin]
  return $args
}

foreach {tag mm} {late max early min} {
  set pe [lindex [find_timing_paths -path_delay $mm -group_path_count 1 -sort_by_slack] 0]
  if {$pe eq ""} {
    error "flow_sta: no $mm path to measure the derate on"
  }
  set derated($tag) [data_delay $pe]
  set pins($tag) [path_pins $pe]
  set select($tag) [path_args $pe]
}
unset_timing_derate
foreach {tag mm} {late max early min} {
  set pe [find_timing_paths -path_delay $mm {*}$select($tag)]
  if {[llength $pe] != 1} {
    error "flow_sta: the $tag path is not found again with the derate unset"
  }
  if {[path_pins $pe] ne $pins($tag)} {
    error "flow_sta: the $tag path found again is another path"
  }
  set none [data_delay $pe]
  if {!($none > 0)} {
    error "flow_sta: the $tag path has no delay ($none) to measure a derate on"
  }
  out derate_$tag $derated($tag) $none
}

# ---- cells and area from the database: the logic cells (class CORE, ties included); fill and decap cells
# (CORE SPACER), well taps (CORE WELLTAP), end caps and antenna diodes are physical only and not counted, but are
# reported on comment lines. Any other class (a macro, a pad) is an error: this block has none.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
array set n_phys {}
array set a_phys {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  set a [expr {double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  if {$type in {CORE CORE_TIEHIGH CORE_TIELOW}} {
    incr cells
    set area [expr {$area + $a}]
  } elseif {$type in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL} || [string match ENDCAP* $type]} {
    if {![info exists n_phys($type)]} {
      set n_phys($type) 0
      set a_phys($type) 0.0
    }
    incr n_phys($type)
    set a_phys($type) [expr {$a_phys($type) + $a}]
  } else {
    error "flow_sta: instance [$inst getName] is of class $type, neither a logic nor a physical cell"
  }
}
foreach type [lsort [array names n_phys]] {
  puts "# flow_sta: not counted: $n_phys($type) cells of class $type, [format %.4f $a_phys($type)] um^2"
}
out cells $cells
out area_um2 [format %.6f $area]
out done 1
