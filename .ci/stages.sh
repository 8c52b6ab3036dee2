# sum of the four times that the times builtin prints
# bash writes the locale's decimal point, so a comma is read as a point.
cpu_of_times() {
  awk '{
    for (field = 1; field <= NF; field++) {
      value = $field
      gsub(",", ".", value)
      split(value, part, "m")
      sub("s$", "", part[2])
      total += part[1] * 60 + part[2]
    }
  }
  END { printf "%.3f\n", total }'
}

# wall clock and CPU seconds of this shell and its children
# times must run in this shell and not in a subshell, which has its own count. It counts a child once the child has
# been waited for, together with every descendant that child waited for, so a process left running is not counted.
clock() {
  times > "$stage_times"
  clock_wall=${EPOCHREALTIME/,/.}
  clock_cpu=$(cpu_of_times < "$stage_times")
}

stage_line() {
  awk -v name="$1" -v cores="$2" -v start_wall="$3" -v start_cpu="$4" -v end_wall="$5" -v end_cpu="$6" 'BEGIN {
    wall = end_wall - start_wall
    cpu = end_cpu - start_cpu
    share = wall > 0 ? 100 * cpu / (wall * cores) : 0
    printf "ci: %-24s %6.0f s wall %7.0f CPU s %4.0f%% of %d cores\n", name, wall, cpu, share, cores
  }'
}

total_line() {
  awk -v cores="$1" -v start_wall="$2" -v end_wall="$3" -v cpu="$4" 'BEGIN {
    printf "ci: total %.0f s wall, %.0f CPU s on %d cores\n", end_wall - start_wall, cpu, cores
  }'
}

# stages, with cores and stage_times set by the caller
stage_begin() {
  stage_name=$1
  clock
  stage_wall=$clock_wall
  stage_cpu=$clock_cpu
}

stage_end() {
  clock
  stage_line "$stage_name" "$cores" "$stage_wall" "$stage_cpu" "$clock_wall" "$clock_cpu"
  stage_name=
}
