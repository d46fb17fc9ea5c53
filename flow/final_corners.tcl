# After the flow's final report (routed, extracted, both corners loaded, the SDC's derate):
# worst setup and hold slack at each corner, into the flow's final metrics (6_report.json) as
# finish__timing__{setup,hold}__ws__corner:NAME, in ns. A corner without a timed path writes none.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1] {
      set slack [$path_end slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst ne ""} {
      utl::metric_float "timing__${check}__ws__corner:$corner" [sta::format_time $worst 6]
    }
  }
}
