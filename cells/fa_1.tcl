name fa_1
inputs {A B CIN}
outputs {COUT SUM}
function {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {(A&!B&!CIN)|(!A&B&!CIN)|(!A&!B&CIN)|(A&B&CIN)}}
support 0
