* state @WHEN@
@SET@
op
@MEASURES@
echo "state @INDEX@ @ECHO@" >> results.txt
