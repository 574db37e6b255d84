# Magic entry point: sources the cell script named by FOG_SCRIPT

# Magic exits 0 after a script error and then waits on the console, so
# every error is caught here and turned into a non-zero exit.
if {[catch {source $env(FOG_SCRIPT)} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
