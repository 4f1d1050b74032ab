# worst slack of the routed block at each corner, on the flow's own extraction
set run $::env(NOTCH_SPI_RUN)
set results $run/results/ihp-sg13g2/notch_spi/base
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# rst_n is left out of the input delay check because set_max_delay bounds it
if {![check_setup -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  puts "the final sdc leaves paths unconstrained"
  exit 1
}

# check_setup passes an input that has lost its delays, since its paths are merely unconstrained, so
# they are counted here. The removal of rst_n stays untimed, as the sdc sets out.
foreach {port check delay} {sdi setup max sdi hold min cs_n setup max cs_n hold min rst_n setup max} {
  if {[llength [get_ports -quiet $port]] != 1} {
    puts "the design has no port $port"
    exit 1
  }
  set paths [find_timing_paths -from [get_ports $port] -path_delay $delay -unconstrained -group_path_count 100000]
  set unconstrained 0
  foreach path $paths {
    if {[get_property $path slack] eq "INF"} {
      incr unconstrained
    }
  }
  puts "input $port $check paths [llength $paths] unconstrained $unconstrained"
}

foreach scene {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "scene $scene $check"
    report_checks -path_delay $delay -scenes $scene -format slack_only -digits 4
    report_checks -path_delay $delay -scenes $scene -format full_clock_expanded -digits 4 >> $run/worst_paths.rpt
  }
}
