@biases@
dc vg 0 @stop@ @step@
wrdata @file@ @currents@
echo "point = @index@"
@applied@
destroy all
