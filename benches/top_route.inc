* ==============================================================================
* top_route.inc : route estimate between the controller and the analog blocks
* ==============================================================================
* No top level is drawn yet, so every net between the controller and the analog
* blocks carries this estimate of about 100 um of second metal. It stands until
* the top level is routed. The pins bench adds it to each analog pin that the
* controller drives, and every bench that holds the comparator adds it to the
* routed cmp net on both comparator outputs.
.param top_route_estimate = 10f
