set ngbehavior=hsa
