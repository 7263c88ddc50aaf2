* empty, extracted by Magic
.subckt empty
.ends
