* points at a file that is not there
.include 'corner/absent.spice'
