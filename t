deck.sp: No such file or directory
Command exited with non-zero status 1
0.00
deck.sp: No such file or directory
Command exited with non-zero status 1
0.00
deck.sp: No such file or directory
Command exited with non-zero status 1
0.00
deck.sp: No such file or directory
Command exited with non-zero status 1
0.00
deck.sp: No such file or directory
Command exited with non-zero status 1
0.00
deck.sp: No such file or directory
Command exited with non-zero status 1
0.00
