# A budget that is not a number
[budget_fF]
x = four
