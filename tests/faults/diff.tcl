# The unified diff of a fault patch, for the fault generators in this folder
#
# source [file join $here diff.tcl]
#
# fault_diff root name changes: changes is a list of paths, relative to root,
# and the new text of each.  Each committed file goes to a/PATH and its new
# text to b/PATH in a scratch folder named after the fault, and the result is
# `diff -u a/PATH b/PATH` for each path in that order, each ending in a
# newline, with the dates cut from its two file lines.
proc fault_diff {root name changes} {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] $name-[pid]]
    file delete -force $work
    set diff ""
    foreach {path text} $changes {
        foreach side {a b} {
            file mkdir [file join $work $side [file dirname $path]]
        }
        file copy [file join $root $path] [file join $work a $path]
        set channel [open [file join $work b $path] w]
        puts -nonewline $channel $text
        close $channel
        catch {exec sh -c "cd '$work' && diff -u a/$path b/$path | sed -e '1s/\t.*//' -e '2s/\t.*//'"} output
        append diff $output \n
    }
    file delete -force $work
    return $diff
}
