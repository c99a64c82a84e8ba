#include "middle/part.h"

#include "high/top.h"

namespace middle {

int part()
{
    return low::base() + 1;
}

}
