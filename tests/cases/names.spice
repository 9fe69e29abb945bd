* subcircuit keywords in both cases
.subckt case_lower A Y
.ends
.SUBCKT case_upper A B
+ Y
.ENDS case_upper
  .Subckt case_indented A Y
.ends
