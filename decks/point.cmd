* @KEY@
@SIDES@
alter @@LOAD@[capacitance] = @CLOAD@
@ESTIMATE@
@EDGE1@
@EDGE2@
echo "point @KEY@ $result1 $result2" >> results.txt
@KEEP@
