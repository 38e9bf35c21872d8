# Magic layout script of the filter core

namespace eval ::rhisp::layout {}

proc ::rhisp::layout::emit {kit sizing source} {
    error "the layout emitter is not written yet" {} {RHISP INPUT}
}
