# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

| stage | wall s | CPU s |
|---|---|---|
| install | not measured yet | not measured yet |
| build netlists and layouts | not measured yet | not measured yet |
| pytest | not measured yet | not measured yet |
| signoff run | not measured yet | not measured yet |
| whole run under `taskset -c 0,1` | not measured yet | not measured yet |

## Does signoff spread its runs over the cores

Not measured yet.
